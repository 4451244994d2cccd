#!/usr/bin/env python3
"""Bench measurements for PufferRail."""

import argparse
import math
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale, checked for shape and numbers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns and at least two rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    return table


def split_sweeps(table):
    """One block of rows for each sweep, where the first column starts again."""
    starts = np.flatnonzero(np.diff(table[:, 0]) <= 0) + 1
    return np.split(table, starts)


def loop_margins(frequency, gain):
    """(phase margin in degrees, crossover in Hz, gain margin in dB) of a loop gain T(f) = -return ratio.

    The loop is stable with positive margins. The first downward crossing of |T| = 1 is taken.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if not below.size:
        raise MeasureError("loop gain never falls to 1")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    # interpolate on a log frequency axis between the two points around unity gain
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossover = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    margin = 180 + math.degrees(phase[k] + share * (phase[k + 1] - phase[k]))
    turned = np.flatnonzero(phase <= -math.pi)
    gain_margin = -20 * math.log10(magnitude[turned[0]]) if turned.size else math.inf
    return margin, crossover, gain_margin


def settle_time(time, volts, start, final, band):
    """Time from start until the trace last enters and stays within band (a fraction) of final."""
    if start < time[0] or start > time[-1]:
        raise MeasureError("the start lies outside the trace")
    outside = np.abs(volts - final) > band * abs(final)
    outside[time < start] = True
    if outside[-1]:
        raise MeasureError("the trace ends outside the band")
    last = np.flatnonzero(outside)[-1]
    return time[last + 1] - start


def stability(path):
    """(load, phase margin, crossover, gain margin) for each sweep of frequency, T (re, im) and load."""
    rows = []
    for sweep in split_sweeps(read_columns(path, 4)):
        rows.append((sweep[0, 3], *loop_margins(sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 2])))
    return rows


def plateaus(time, load, hold):
    """(start, end, load) of each stretch of constant load that lasts at least hold seconds."""
    level = np.round(load, 6)
    edges = np.flatnonzero(np.diff(level) != 0) + 1
    found = []
    for first, last in zip(np.r_[0, edges], np.r_[edges, len(time)] - 1):
        if time[last] - time[first] >= hold:
            found.append((time[first], time[last], float(np.median(load[first:last + 1]))))
    return found


def window_mean(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start} and {end} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def powerup(path, target, band, window):
    """Figures of a power-up run: VOUT and quiescent current at the end of each load plateau, settling from enable."""
    table = read_columns(path, 6)
    time, vout, supply, load, enable, ready = table.T
    if load.max() <= 0:
        raise MeasureError(f"{path}: the load never flows")
    rises = np.flatnonzero((enable[:-1] < 0.5 * enable.max()) & (enable[1:] >= 0.5 * enable.max()))
    if not rises.size:
        raise MeasureError(f"{path}: enable never rises")
    enabled = time[rises[0] + 1]
    steps = [step for step in plateaus(time, load, 5 * window) if step[1] > enabled]
    if not steps:
        raise MeasureError(f"{path}: no load plateau after enable")
    figures, levels = {}, []
    for start, end, current in steps:
        label = f"{current * 1e3:g}".replace(".", "p")
        levels.append(window_mean(time, vout, end - window, end))
        figures[f"vout_{label}ma_v"] = levels[-1]
        figures[f"iq_{label}ma_ua"] = (window_mean(time, supply, end - window, end) - current) * 1e6

    # settle to the level of the first plateau, and look for the peak before it ends
    final, before = levels[0], time <= steps[0][1]
    figures["t_settle_us"] = settle_time(time[before], vout[before], enabled, final, band) * 1e6
    figures["vout_peak_v"] = float(vout[(time >= enabled) & before].max())
    figures["vout_err_pct"] = max(abs(level - target) / target * 100 for level in levels)
    high = np.flatnonzero(ready > 0.5 * enable.max())
    figures["t_ready_us"] = (time[high[0]] - enabled) * 1e6 if high.size else math.nan
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("stability", help="phase margin at each load from a wrdata file")
    loop.add_argument("file", help="sweeps of frequency, loop gain and load current, one a load")
    start = commands.add_parser("powerup", help="output, quiescent current and settling from a power-up run")
    start.add_argument("file", help="time, VOUT, supply current, load current, EN and READY")
    start.add_argument("--target", type=float, default=1.2, help="nominal output in V")
    start.add_argument("--band", type=float, default=0.02, help="settling band as a fraction of the final value")
    start.add_argument("--window", type=float, default=10e-6, help="averaging window at the end of each plateau in s")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "powerup":
            for name, value in powerup(arguments.file, arguments.target, arguments.band, arguments.window).items():
                print(f"{name} = {value:.6g}")
            return 0
        rows = stability(arguments.file)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for load, margin, crossover, gain_margin in rows:
        label = f"{load * 1e3:g}".replace(".", "p")
        print(f"pm_{label}ma_deg = {margin:.2f}")
        print(f"fc_{label}ma_khz = {crossover / 1e3:.2f}")
        if math.isfinite(gain_margin):
            print(f"gm_{label}ma_db = {gain_margin:.2f}")
    print(f"pm_min_deg = {min(row[1] for row in rows):.2f}")
    finite = [row[3] for row in rows if math.isfinite(row[3])]
    if finite:
        print(f"gm_min_db = {min(finite):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
