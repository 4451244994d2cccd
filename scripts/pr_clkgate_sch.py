#!/usr/bin/env python3
"""Writes xschem/pr_clkgate.sch, the trim latch's clock gate (a NOR3 and two inverters)."""

import pathlib

JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def device(kind, name, x, y, width, drain, gate, source, body, note):
    # The PMOS symbol has its source on top, the NMOS symbol its drain.
    top, bottom = (source, drain) if kind.startswith("pfet") else (drain, source)
    lines = [f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} W={width} L=0.15 nf=1 mult=1 {JUNCTIONS} model={kind} spiceprefix=X}}",
             f"C {{devices/lab_pin.sym}} {x + 20} {y - 30} 0 0 {{name=l{name}d lab={top}}}",
             f"C {{devices/lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{name}g lab={gate}}}",
             f"C {{devices/lab_pin.sym}} {x + 20} {y + 30} 0 0 {{name=l{name}s lab={bottom}}}",
             f"C {{devices/lab_pin.sym}} {x + 20} {y} 0 0 {{name=l{name}b lab={body}}}"]
    if note:
        lines.append(f"T {{{note}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")
    return lines


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Trim latch clock gate} -400 -460 0 0 0.5 0.5 {}",
             "T {Written by scripts/pr_clkgate_sch.py} -400 -420 0 0 0.25 0.25 {}",
             "C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VIN}",
             "C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}",
             "C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}",
             "C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=EQ}",
             "C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=TRIM_MODE}",
             "C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=LCLK}",
             "T {LCLK = CLK or EQ or not TRIM_MODE: the latch stays in reset while EA and DIO are shorted, so its reset edge never lands on a trial,} 0 -480 0 0 0.25 0.25 {}",
             "T {and it stays in reset outside trim, where TMB holds NORB low and CLK only moves the gates of M1 and M4} 0 -460 0 0 0.25 0.25 {}"]
    lines += device("pfet_01v8", "M1", 0, -440, 2.52, "MID1", "CLK", "VIN", "VIN", "three in series, three times the inverter's PMOS")
    lines += device("pfet_01v8", "M2", 0, -300, 2.52, "MID2", "EQ", "MID1", "VIN", "")
    lines += device("pfet_01v8", "M3", 0, -160, 2.52, "NORB", "TMB", "MID2", "VIN", "CLK at the top, so outside trim the stack's nodes stay at VIN")
    lines += device("nfet_01v8", "M4", 0, 0, 0.42, "NORB", "CLK", "VSS", "VSS", "minimum")
    lines += device("nfet_01v8", "M5", 300, 0, 0.42, "NORB", "EQ", "VSS", "VSS", "minimum")
    lines += device("nfet_01v8", "M6", 600, 0, 0.42, "NORB", "TMB", "VSS", "VSS", "minimum")
    lines += device("pfet_01v8", "M7", 900, -160, 0.84, "TMB", "TRIM_MODE", "VIN", "VIN", "static, minimum inverter")
    lines += device("nfet_01v8", "M8", 900, 0, 0.42, "TMB", "TRIM_MODE", "VSS", "VSS", "minimum")
    lines += device("pfet_01v8", "M9", 1200, -160, 1, "LCLK", "NORB", "VIN", "VIN", "as pr_drv's output stage, into the shifter")
    lines += device("nfet_01v8", "M10", 1200, 0, 0.42, "LCLK", "NORB", "VSS", "VSS", "minimum")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = pathlib.Path(__file__).resolve().parent.parent / "xschem" / "pr_clkgate.sch"
    print(f"writing {path}")
    path.write_text(schematic())
