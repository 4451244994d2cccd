"""PufferRail model testbench"""

import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import dc, noise, trim
from model.sim import Place, SimulationError, run, table

LOADS = [0, 1e-3, 10e-3, 25e-3, 50e-3]
AT_LOAD = 10e-3
HELD_CODES = [0, 16, 31]
TRIM_REACH = 3
SPREAD_SEEDS = range(1001, 1009)
PARTS = 2000
LIMIT = 0.02 * dc.TARGET
MODES = ("whole", "agreement", "spread")


def other_temperature(temperature):
    """A part trimmed cold runs hot and the reverse, and typical runs hot."""
    return -40.0 if temperature > 100 else 125.0


def temperature_line(own, temperature):
    return "" if temperature == own else f"option temp = {temperature:g}"


def listed(values):
    return " ".join(f"{value:g}" for value in values)


def reseeded(place, seed):
    """The sign-off header with another mismatch seed and mismatch on, for the spread of the offset.

    A run without samples gets the kit's section without mismatch, which differs from the one with it
    only in MC_MM_SWITCH, so the switch is turned on here and the spread is the same in either run."""
    text = place.header.read_text()
    lines = re.findall(r"(?m)^\.option seed=\S+", text)
    if len(lines) != 1:
        raise SimulationError(f"{place.header} has {len(lines)} seed lines, not one")
    switches = re.findall(r"(?mi)^\.param mc_mm_switch\s*=\s*\S+\s*$", text)
    if len(switches) != 1:
        raise SimulationError(f"{place.header} has {len(switches)} MC_MM_SWITCH lines, not one")
    text = text.replace(lines[0], f".option seed={seed}").replace(switches[0], ".param MC_MM_SWITCH=1")
    path = place.work / f"header_seed{seed}.spice"
    path.write_text(text)
    return dataclasses.replace(place, header=path)


def balance(place, name, temperature, own, loads, codes, gain, extra=""):
    """The amplifier at balance: {(load, code): (offset, gain, diode, beta, ref)}."""
    found = run(place, "balance.sp", name, {
        "NOMINAL": extra, "LOADS": listed(loads), "CODES": listed(codes),
        "WITHGAIN": int(gain), "TEMP": temperature_line(own, temperature)}, [temperature])
    values = {(load, code): rest for load, code, *rest in table(found, "balance", 7)}
    if len(values) != len(loads) * len(codes):
        raise SimulationError(f"{name}: {len(values)} balance rows for {len(loads) * len(codes)} points")
    return values


def crossing(found, name):
    """The code, between two held codes, where the trim-mode answer changes sign."""
    points = sorted((int(code), split) for code, split in found)
    for (low, before), (high, after) in zip(points, points[1:]):
        if before > 0 >= after:
            return low + before / (before - after)
    raise SimulationError(f"{name}: EA - DIO does not fall through zero over codes {points[0][0]} to {points[-1][0]}")


def nominal_part(place, temperature, own):
    """Curves of the nominal part over load in its loop, and its balance at the trim load."""
    tag = f"{temperature:g}".replace("-", "m")
    at = {"NOMINAL": ".param MC_MM_SWITCH=0", "TEMP": temperature_line(own, temperature)}
    points = balance(place, f"nominal_balance_{tag}", temperature, own, [AT_LOAD], HELD_CODES, True,
                     ".param MC_MM_SWITCH=0")
    found = run(place, "closed.sp", f"nominal_closed_{tag}", {
        **at, "LOADS": listed(LOADS), "CODES": listed(HELD_CODES)}, [temperature])
    loop = {(load, int(code)): (vout, ea, error) for load, code, vout, ea, error in table(found, "closed", 5)}
    if len(loop) != len(LOADS) * len(HELD_CODES):
        raise SimulationError(f"nominal_closed_{tag}: points left out")
    lsb_at = (points[AT_LOAD, 0][0] - points[AT_LOAD, 31][0]) / 31
    nominal = dc.Nominal(
        loads=np.array(LOADS),
        systematic=np.array([loop[load, 16][2] for load in LOADS]),
        lsb=np.array([(loop[load, 0][2] - loop[load, 31][2]) / 31 for load in LOADS]),
        offset=points[AT_LOAD, 16][0],
        lsb_at=lsb_at,
        ref=points[AT_LOAD, 16][4],
    )
    split = dc.gain_term(loop[AT_LOAD, 16][1], points[AT_LOAD, 16][2], points[AT_LOAD, 16][1])
    return nominal, points[AT_LOAD, 16][1], split


def part_values(place, name, temperature, own, trimmed):
    """Offset, step and divider ratio of one part at the trim load, and its trim-mode crossing."""
    points = balance(place, f"{name}_balance", temperature, own, [AT_LOAD], HELD_CODES, False)
    offset = points[AT_LOAD, 16][0]
    lsb = (points[AT_LOAD, 0][0] - points[AT_LOAD, 31][0]) / 31
    values = [offset, lsb, points[AT_LOAD, 16][3]]
    if trimmed:
        values.append(trim_crossing(place, name, temperature, own, dc.MID_CODE + offset / lsb))
    return values


def trim_crossing(place, name, temperature, own, near):
    """The code at which the part's answer in trim mode changes sign, simulated a few codes round near."""
    centre = min(max(round(near), TRIM_REACH), 31 - TRIM_REACH)
    codes = range(centre - TRIM_REACH, centre + TRIM_REACH + 1)
    tokens = {"NOMINAL": "", "TEMP": temperature_line(own, temperature)}
    found = []
    for step in range(32):
        found += table(run(place, "trimmode.sp", f"{name}_trim{step or ''}", {**tokens, "CODES": listed(codes)},
                           [temperature]), "trim", 2)
        try:
            return crossing(found, f"{name}_trim")
        except SimulationError as missed:
            codes = next_window(found)
            if not codes:
                raise
            # The crossing lies outside the codes run so far, as it can for a DAC that is not monotonic.
            print(f"{missed}; running codes {codes[0]} to {codes[-1]}", flush=True)
    raise SimulationError(f"{name}_trim: no crossing after every code")


def next_window(found):
    """The next codes to run when those found hold no crossing: a window on the side where the answer
    keeps its sign, since it falls as the code rises; or else every code not yet run."""
    run_so_far = sorted({int(code) for code, _ in found})
    if len(run_so_far) == 32:
        return []
    width = 2 * TRIM_REACH + 1
    if all(split > 0 for _, split in found) and run_so_far[-1] < 31:
        return list(range(run_so_far[-1] + 1, min(run_so_far[-1] + width, 31) + 1))
    if all(split <= 0 for _, split in found) and run_so_far[0] > 0:
        return list(range(max(run_so_far[0] - width, 0), run_so_far[0]))
    return [code for code in range(32) if code not in run_so_far]


def logic_deck(place):
    """pr_logic with its cosim library linked into the run folder."""
    library = place.root / "build" / "cosim" / "trim_sar_cosim.so"
    if not library.is_file():
        raise SimulationError(f"{library} is missing: run make cosim")
    link = place.work / "trim_sar.so"
    link.unlink(missing_ok=True)
    link.symlink_to(library)
    text = (place.root / "spice" / "pr_logic.spice").read_text()
    if "$ROOT/build/cosim/trim_sar_cosim.so" not in text:
        raise SimulationError("spice/pr_logic.spice no longer names the cosim library as expected")
    deck = place.work / "pr_logic.spice"
    deck.write_text(text.replace("$ROOT/build/cosim/trim_sar_cosim.so", "./trim_sar.so"))
    return deck


def transistors(place, own, other, crossed_too=True):
    """The code that the search finds, and VOUT with each code held, from pr_reg itself, and with
    crossed_too the code found run at the other end of the temperature range."""
    found = run(place, "search.sp", "transistors", {
        "LOGIC": logic_deck(place), "LOADS": listed(LOADS), "CODES": listed(HELD_CODES),
        "OTHER": f"{other:g}", "CROSSED": int(crossed_too)}, [own, other] if crossed_too else [own])
    # The deck's last loop runs at the other temperature, so the log holds both.
    searched = table(found, "search", 2)
    if len(searched) != 1 or searched[0][1] < 0.5:
        raise SimulationError("the search did not end with READY high")
    code = int(searched[0][0])
    closed = {(load, int(held)): vout for load, held, vout in table(found, "closed", 3)}
    crossed = {load: vout for load, held, vout in table(found, "crossed", 3)}
    if len(closed) != len(LOADS) * len({*HELD_CODES, code}) or len(crossed) != len(LOADS) * crossed_too:
        raise SimulationError("the transistor deck left points out")
    return code, closed, crossed


def agreement(place, own, other, nominal, whole):
    """Figures of the model against the transistors on this run's own sample.

    Only the held codes at the trim temperature are needed for model.dc_agree_mv. The whole bench
    also runs the sample's trim-mode crossing and the code found at the other end of the range."""
    sample = part_values(place, "sample", own, own, whole)
    found_code, closed, crossed = transistors(place, own, other, whole)

    # predict each held code and the code found
    offset, lsb, beta = sample[:3]
    terms = dc.part_terms(nominal[own], offset, lsb, beta)
    predicted = {(load, code): vout for code in sorted({*HELD_CODES, found_code})
                 for load, vout in zip(LOADS, dc.output(terms, code))}
    index = LOADS.index(AT_LOAD)
    figures = {
        "dc_agree_mv": 1000 * dc.worst_difference(predicted, closed),
        "found_code": found_code,
        "beta": terms.beta,
        "lsb_mv": 1000 * terms.lsb[index],
        "offset_mv": 1000 * terms.offset,
    }
    if whole:
        crossed_at = sample[3]
        sample_other = part_values(place, "sample_other", other, own, False)
        moved = dc.part_terms(nominal[other], *sample_other)
        predicted_crossed = dict(zip(LOADS, dc.output(moved, found_code)))
        figures |= {
            "cross_agree_mv": 1000 * dc.worst_difference(predicted_crossed, crossed),
            "model_code": trim.search(dc.trial_offset(crossed_at, lsb)),
            "trim_crossing_code": crossed_at,
            "lsb_drift_pct": 100 * (sample_other[1] / lsb - 1),
        }
    record = {
        "loads": LOADS, "found_code": found_code,
        "transistors": {f"{load:g} {code}": vout for (load, code), vout in closed.items()},
        "model": {f"{load:g} {code}": vout for (load, code), vout in predicted.items()},
    }
    return figures, record


def spread_of_parts(place, own, other, nominal):
    """Figures of 2000 parts drawn from the spread of the part terms on the eight seeds.

    The seeds are the bench's own, so the spread is the same for every sample of a corner."""
    spread = []
    for seed in SPREAD_SEEDS:
        seeded = reseeded(place, seed)
        spread.append(part_values(seeded, f"spread{seed}", own, own, True)
                      + part_values(seeded, f"spread{seed}_other", other, own, False))
    spread = np.array(spread)

    # draw parts from the spread of the seeds
    statistics = {"mean": spread.mean(axis=0), "covariance": np.cov(spread, rowvar=False)}
    own_worst, other_worst = trim.drawn_parts(nominal[own], nominal[other], statistics, PARTS, seed=7)
    trimmed = trim.summary(own_worst, LIMIT)
    carried = trim.summary(other_worst, LIMIT)
    figures = {
        "offset_sigma_mv": 1000 * math.sqrt(statistics["covariance"][0, 0]),
        "trimmed_mean_pct": 100 * trimmed["mean"] / dc.TARGET,
        "trimmed_sigma_pct": 100 * trimmed["sigma"] / dc.TARGET,
        "trimmed_worst_pct": 100 * trimmed["worst"] / dc.TARGET,
        "trimmed_inside_pct": 100 * trimmed["inside"],
        "crossed_mean_pct": 100 * carried["mean"] / dc.TARGET,
        "crossed_sigma_pct": 100 * carried["sigma"] / dc.TARGET,
        "crossed_worst_pct": 100 * carried["worst"] / dc.TARGET,
        "crossed_inside_pct": 100 * carried["inside"],
    }
    record = {"trimmed_worst_pct": list(100 * own_worst / dc.TARGET),
              "crossed_worst_pct": list(100 * other_worst / dc.TARGET)}
    return figures, record


def main(argv=None):
    words = sys.argv[1:] if argv is None else argv
    mode = words[0] if words else "whole"
    if mode not in MODES or len(words) > 1:
        raise SimulationError(f"usage: python3 -m model.bench [{' | '.join(MODES)}]")
    whole = mode == "whole"
    place = Place(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                  Path(os.environ["SIGNOFF_NETLIST"]), Path.cwd())
    own = float(os.environ["SIGNOFF_TEMP"])
    other = other_temperature(own)
    print(f"model: {mode} at {own:g} C", flush=True)

    # run the nominal blocks, at the other end of the range only where it is used
    nominal, gain, split = {}, {}, {}
    for temperature in (own,) if mode == "agreement" else (own, other):
        nominal[temperature], gain[temperature], split[temperature] = nominal_part(place, temperature, own)
    index = LOADS.index(AT_LOAD)
    figures = {
        "other_temp_c": other,
        "systematic_mv": 1000 * nominal[own].systematic[index],
        "gain_db": 20 * math.log10(gain[own]),
        "gain_term_mv": 1000 * split[own],
    }
    record = {}

    # run the transistors on this sample
    if mode in ("whole", "agreement"):
        found, kept = agreement(place, own, other, nominal, whole)
        figures |= found
        record |= kept

    # run the parts of the spread and budget the output noise
    if mode in ("whole", "spread"):
        found, kept = spread_of_parts(place, own, other, nominal)
        figures |= found
        record |= kept
        figures |= noise.budget(place.work / "noise", place.header, place.netlist, place.root)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    (place.work / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, noise.NoiseError, ValueError, KeyError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
