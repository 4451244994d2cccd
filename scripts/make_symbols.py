#!/usr/bin/env python3
"""Symbol writer for leaf cells: a box with the schematic's pins in their order."""

import pathlib
import re
import sys

PIN = re.compile(r"^C \{devices/(ipin|opin|iopin)\.sym\} .*lab=([\w\[\]]+)", re.M)
DIRECTION = {"ipin": "in", "opin": "out", "iopin": "inout"}


def symbol(cell, pins):
    height = 20 * len(pins) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             'G {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"P 4 5 -80 -20 80 -20 80 {height} -80 {height} -80 -20 {{}}",
             f"T {{Written by scripts/make_symbols.py from {cell}.sch}} -80 {height + 30} 0 0 0.15 0.15 {{}}",
             f"T {{@symname}} -60 -50 0 0 0.3 0.3 {{}}",
             f"T {{@name}} 90 -50 0 0 0.2 0.2 {{}}"]
    for row, (kind, name) in enumerate(pins):
        y = 20 * row
        lines += [f"L 4 -100 {y} -80 {y} {{}}",
                  f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={name} dir={DIRECTION[kind]}}}",
                  f"T {{{name}}} -75 {y - 6} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for path in map(pathlib.Path, sys.argv[1:]):
        pins = PIN.findall(path.read_text())
        print(f"writing {path.with_suffix('.sym')} with {len(pins)} pins")
        path.with_suffix(".sym").write_text(symbol(path.stem, pins))
