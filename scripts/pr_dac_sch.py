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
T {each unit is two parallel chains of two 0.42/20 in series: the same W/L at four times the area halves its mismatch to about 3 %, so the 15 to 16 carry stays within 0.5 LSB} -400 -840 0 0 0.25 0.25 {}
"""
SERIES = 2
PARALLEL = 2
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


def unit(name, x, y, drain):
    """Place one unit: PARALLEL chains of SERIES devices, the drain at the top of each chain."""
    lines = []
    for chain in range(PARALLEL):
        top = drain
        for stage in range(SERIES):
            bottom = "VSS" if stage == SERIES - 1 else f"N{name[1:]}_{chain}_{stage}"
            lines += nfet(f"{name}_{chain}_{stage}", x + 80 * chain, y + 100 * stage, top, "DIO", bottom, 0.42, 20)
            top = bottom
    return lines


def schematic():
    lines = [HEADER.rstrip("\n")]
    for row, port in enumerate(PORTS):
        symbol = "iopin" if port in ("VSS", "EA", "DIO") else "ipin"
        lines.append(f"C {{devices/{symbol}.sym}} -400 {-800 + 20 * row} 0 0 {{name=p{row + 1} lab={port}}}")

    # one unit fixed on the DIO side makes code 16 the zero
    lines += unit("MF", 200, -700, "DIO")

    for bit in range(5):
        y = -400 + (100 * SERIES + 100) * bit
        node = f"D{bit}"
        for index in range(2 ** bit):
            lines += unit(f"MU{bit}_{index}", 200 + 100 * PARALLEL * index, y, node)
        lines += nfet(f"MSE{bit}", 0, y - 60, "EA", f"T{bit}", node, 0.42, 0.5)
        lines += nfet(f"MSD{bit}", 0, y + 60, "DIO", f"TB{bit}", node, 0.42, 0.5)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(__file__).resolve().parent.parent / "xschem" / "pr_dac.sch"
    print(f"writing {target}")
    target.write_text(schematic())
