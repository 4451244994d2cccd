#!/usr/bin/env python3
"""Writes benches/dr4_offset.spice, the known-offset bank of the DR4 testbench."""

import pathlib

UNITS = 16
DEVICE = ("sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 "
          "ad={ad:.4f} as={ad:.4f} pd={pd:.2f} ps={pd:.2f}").format(ad=0.29 * 0.42, pd=2 * (0.42 + 0.29))
NODES = {"ea": "xdut.xcore.ea", "dio": "xdut.xcore.dio"}


def side(name):
    node = NODES[name]
    lines = [f"* sink from {name.upper()}: half steps, then the quarter string"]
    for unit in range(1, UNITS + 1):
        drain = f"d_{name}{unit}"
        lines += [f"r_{name}{unit}_on  {drain} {node} {{{unit} <= half_{name} ? 1 : 1e12}}",
                  f"r_{name}{unit}_off {drain} 0 {{{unit} <= half_{name} ? 1e12 : 1}}",
                  f"x_{name}{unit} {drain} xdut.xcore.dio 0 0 {DEVICE}"]
    drain = f"d_{name}q"
    lines += [f"r_{name}q_on  {drain} {node} {{quarter_{name} > 0 ? 1 : 1e12}}",
              f"r_{name}q_off {drain} 0 {{quarter_{name} > 0 ? 1e12 : 1}}",
              f"x_{name}qa {drain} xdut.xcore.dio s_{name}q 0 {DEVICE}",
              f"x_{name}qb s_{name}q xdut.xcore.dio 0 0 {DEVICE}"]
    return lines


def bank():
    lines = ["* Known-offset bank of the DR4 testbench",
             "* Written by scripts/dr4_offset.py: do not edit.",
             "",
             "* split the offset's quarter steps between the sides",
             "* One device of a DAC unit's W/L on one side is half an LSB, and two in series a quarter.",
             ".param half_ea={floor(max(steps, 0) / 2)} quarter_ea={max(steps, 0) - 2 * half_ea}",
             ".param half_dio={floor(max(-steps, 0) / 2)} quarter_dio={max(-steps, 0) - 2 * half_dio}",
             ""]
    lines += side("ea") + [""] + side("dio")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "dr4_offset.spice"
    print(f"writing {path}")
    path.write_text(bank())
