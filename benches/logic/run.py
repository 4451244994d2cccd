#!/usr/bin/env python3
"""Trim logic testbenches."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
DESIGN = ROOT / "rtl" / "trim_sar.sv"
BENCHES = [
    ("trim_sar_tb", "failures"),
    ("trim_sar_reset_tb", "unknown_after_reset"),
]


class BenchError(Exception):
    pass


def read_figure(text, name):
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(lines)}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled figure line: {lines[0]!r}")
    return int(match.group(1))


def run_bench(top, sources, out_dir, name):
    out_dir = pathlib.Path(out_dir).resolve()
    image = out_dir / f"{top}.vvp"
    log = out_dir / f"{top}.log"

    # compile; the RTL has no delays, so it needs no timescale of its own
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
    compiled = subprocess.run(command + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        sys.stderr.write(compiled.stderr)
        first = (compiled.stderr.strip().splitlines() or ["no message"])[0]
        raise BenchError(f"{top} failed to compile: {first}")
    sys.stderr.write(compiled.stderr)

    # simulate; the bench bounds itself by a count of clock cycles
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out_dir)
    log.write_text(ran.stdout + ran.stderr)
    sys.stderr.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{top} exited with code {ran.returncode}")
    return read_figure(ran.stdout, name)


def main():
    out_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    out_dir.mkdir(parents=True, exist_ok=True)
    figures = {}
    errors = []
    for top, name in BENCHES:
        print(f"running {top}", file=sys.stderr, flush=True)
        bench = ROOT / "benches" / "logic" / f"{top}.sv"
        try:
            figures[name] = run_bench(top, [bench, DESIGN], out_dir, name)
        except (BenchError, OSError) as error:
            errors.append(str(error))

    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
