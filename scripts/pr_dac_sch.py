#!/usr/bin/env python3
"""Trim DAC schematic writer."""

import pathlib

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC} -400 -960 0 0 0.5 0.5 {}
T {Written by scripts/pr_dac_sch.py: 32 equal units in binary groups, each group switched to EA or DIO} -400 -900 0 0 0.25 0.25 {}
T {unit W/L 0.42/20 is 1/286 of the load mirror: 0.125 mV of input offset in weak inversion, so a code step moves 0.25 mV} -400 -870 0 0 0.25 0.25 {}
"""
PORTS = ["VSS", "EA", "DIO", "T4", "T3", "T2", "T1", "T0", "TB4", "TB3", "TB2", "TB1", "TB0"]
JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def nfet(name, x, y, drain, gate, source, width, length):
    labels = [(x + 20, y - 30, drain), (x - 20, y, gate), (x + 20, y + 30, source), (x + 20, y, "VSS")]
    lines = [f"C {{sky130_fd_pr/nfet_g5v0d10v5.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} nf=1 mult=1 "
             f"{JUNCTIONS} model=nfet_g5v0d10v5 spiceprefix=X}}"]
    lines += [f"C {{devices/lab_pin.sym}} {lx} {ly} 0 0 {{name=l_{name}_{n} lab={net}}}" for n, (lx, ly, net) in enumerate(labels)]
    return lines


def schematic():
    lines = [HEADER.rstrip("\n")]
    for row, port in enumerate(PORTS):
        symbol = "iopin" if port in ("VSS", "EA", "DIO") else "ipin"
        lines.append(f"C {{devices/{symbol}.sym}} -400 {-800 + 20 * row} 0 0 {{name=p{row + 1} lab={port}}}")

    # one unit fixed on the DIO side makes code 16 the zero
    lines += nfet("MU0", 0, -700, "DIO", "DIO", "VSS", 0.42, 20)

    for bit in range(5):
        y = -500 + 200 * bit
        node = f"D{bit}"
        for unit in range(2 ** bit):
            lines += nfet(f"MU{bit}_{unit}", 200 + 80 * unit, y, node, "DIO", "VSS", 0.42, 20)
        lines += nfet(f"MSE{bit}", 0, y - 60, "EA", f"T{bit}", node, 0.42, 0.5)
        lines += nfet(f"MSD{bit}", 0, y + 60, "DIO", f"TB{bit}", node, 0.42, 0.5)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(__file__).resolve().parent.parent / "xschem" / "pr_dac.sch"
    print(f"writing {target}")
    target.write_text(schematic())
