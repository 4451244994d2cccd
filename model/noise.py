"""Output noise budget of the regulator.

This is an estimate: ngspice has no periodic noise analysis, so the clocked latch is taken as idle,
as it is in normal mode.
"""

import collections
import math
import os
import pathlib
import re
import string
import subprocess
import sys

import numpy as np

LOADS = (("0ma", 0.0), ("10ma", 0.01), ("50ma", 0.05))
BAND = (100.0, 10e6)
POINTS_PER_DECADE = 20
SPOTS = (("10k", 1e4), ("1meg", 1e6))
VOUT_WINDOW = (1.1, 1.3)

# The bench's own resistors (REF's 1 kohm, the VIN package, the VAUX source, the decoupling grid,
# the trim drivers) lie outside the regulator instance, so they are kept out of its figures and
# their part of the whole output noise is given as bench_pct.
DUT = "xdut"
BLOCKS = (
    ("ea", ("xcore", "xea")),
    ("dac", ("xcore", "xdac")),
    ("div", ("xdiv",)),
    ("buf", ("xcore", "xbuf")),
    ("rep", ("xcore", "xrep")),
    ("mirror", ("xcore", "xmirror")),
    ("bias", ("xctl", "xbias")),
    ("pass", ("xpass",)),
)
OTHER = "other"
BENCH = "bench"

# Allow for the rule: the trapezoid reads a steep roll-off about 0.5 % above ngspice's power-law
# segments at 20 points a decade.
TOTAL_TOLERANCE = 0.02

TEMPLATE = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model" / "noise.sp"

KIT_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")

LOG_ERROR = re.compile(
    r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open|undefined parameter|could not find|not a valid|^too (few|many) parameters|"
    r"transient op|\bklu\b")


class NoiseError(Exception):
    pass


def progress(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


def read_raw(path):
    """Names and values (points by vectors) of a real ngspice ASCII raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    header, count, points, names, plot = {}, None, None, [], None
    for number, line in enumerate(lines):
        if line.startswith("Values:"):
            break
        if count is not None and len(names) < count and line.startswith("\t"):
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise NoiseError(f"{path}:{number + 1}: unreadable variable line")
            names.append(fields[1])
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
        if key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Plotname":
            plot = value.strip()
    else:
        raise NoiseError(f"{path}: no Values section")
    if header.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {header.get('Flags')!r}, expected real")
    if not count or not points or len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variables named, header says {count}, {points} points")
    tokens = " ".join(lines[number + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers, expected {points * (count + 1)}")
    table = np.array(tokens).reshape(points, count + 1)
    if any(index != str(row) for row, index in enumerate(table[:, 0])):
        raise NoiseError(f"{path}: point numbers out of order")
    try:
        values = table[:, 1:].astype(float)
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: holds a value that is not a number")
    return plot, names, values


def device_spectra(names, values):
    """Frequency, the whole output spectrum and each device's own spectrum, from a noise1 plot.

    ngspice names a MOS contribution onoise.DEVICE[.GENERATOR] and a resistor's onoise_DEVICE[_GENERATOR].
    A vector is a generator when its name less the last part is also a vector.
    """
    vectors = dict(zip(names, values.T))
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in vectors:
            raise NoiseError(f"the spectrum has no vector {needed}")
    contributions = [name for name in names if re.match(r"onoise[._]", name) and name != "onoise_spectrum"]
    known = set(contributions)
    devices = {}
    for name in contributions:
        if re.sub(r"[._][^._]+$", "", name) in known:
            continue
        devices[name[len("onoise") + 1:]] = vectors[name]
    if not devices:
        raise NoiseError("the spectrum names no device")
    frequency, total = vectors["frequency"], vectors["onoise_spectrum"]
    summed = np.sum(list(devices.values()), axis=0)
    scale = np.sum(np.abs(list(devices.values())), axis=0) + 1e-300
    if np.max(np.abs(summed - total) / scale) > 1e-6:
        raise NoiseError("the devices' spectra do not add up to onoise_spectrum")
    return frequency, total, devices


def block_of(device):
    """The block that holds a flattened device name such as m.xdut.xcore.xea.x0.mname, else bench or other."""
    parts = device.lower().split(".")
    path = parts[1:] if len(parts) > 1 else parts
    if path[0] != DUT:
        return BENCH
    for block, prefix in BLOCKS:
        if tuple(path[1:1 + len(prefix)]) == prefix:
            return block
    return OTHER


def integrate(frequency, power, low, high):
    """Integral of a power density over [low, high] by the trapezoid rule on a linear frequency axis."""
    frequency, power = np.asarray(frequency, float), np.asarray(power, float)
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise NoiseError("frequency and power must be two equal vectors of at least two points")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency must rise")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise NoiseError(f"the band {low:g} to {high:g} Hz is not inside the sweep")
    inside = (frequency > low) & (frequency < high)
    axis = np.concatenate(([low], frequency[inside], [high]))
    density = np.concatenate(([np.interp(low, frequency, power)], power[inside], [np.interp(high, frequency, power)]))
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(axis)))


def spot(frequency, power, at):
    """Amplitude density at one frequency, from power interpolated on a log frequency axis."""
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{at:g} Hz is outside the sweep")
    value = float(np.interp(math.log(at), np.log(frequency), power))
    if value < 0:
        raise NoiseError(f"negative output power density at {at:g} Hz")
    return math.sqrt(value)


def load_figures(label, frequency, devices):
    """Figures of one load from its device spectra, in the order that the budget prints them."""
    low, high = BAND
    powers = {device: integrate(frequency, spectrum, low, high) for device, spectrum in devices.items()}
    groups = collections.defaultdict(float)
    members = collections.Counter()
    for device, power in powers.items():
        groups[block_of(device)] += power
        members[block_of(device)] += 1
    missing = [block for block, _ in BLOCKS if not members[block]]
    if missing or not members[BENCH]:
        raise NoiseError(f"load {label}: no device found in {', '.join(missing or [BENCH])}")
    own = sum(power for device, power in powers.items() if block_of(device) != BENCH)
    if not own > 0:
        raise NoiseError(f"load {label}: the regulator's output noise power is {own:g} V^2")
    if not groups["div"] > 0:
        raise NoiseError(f"load {label}: the divider's poly resistors make no noise ({groups['div']:g} V^2)")
    own_spectrum = np.sum([spectrum for device, spectrum in devices.items() if block_of(device) != BENCH], axis=0)

    # total, spot densities and shares
    figures = collections.OrderedDict()
    figures[f"noise_uv_{label}"] = math.sqrt(own) * 1e6
    for name, at in SPOTS:
        figures[f"noise_{name}_nv_{label}"] = spot(frequency, own_spectrum, at) * 1e9
    for block in [block for block, _ in BLOCKS] + [OTHER]:
        figures[f"share_{block}_pct_{label}"] = 100 * groups[block] / own
    figures[f"bench_pct_{label}"] = 100 * groups[BENCH] / (own + groups[BENCH])

    # Count the devices that read below zero. The kit gives a fully-on nfet_g5v0d10v5 negative
    # thermal noise, so a switch closed in normal mode subtracts from the total where it should add
    # a little, and the regulator's noise power reads low by at least negative_pct.
    negative = [power for device, power in powers.items() if power < 0 and block_of(device) != BENCH]
    figures[f"negative_count_{label}"] = len(negative)
    figures[f"negative_pct_{label}"] = 100 * -sum(negative) / own
    return figures, own_spectrum


def write_spectrum(path, frequency, power):
    """Frequency and amplitude density in nV/sqrt(Hz), as CSV."""
    if np.any(power < 0):
        raise NoiseError(f"{path}: negative output power density")
    rows = "".join(f"{f:.6e},{math.sqrt(p) * 1e9:.6g}\n" for f, p in zip(frequency, power))
    pathlib.Path(path).write_text("frequency_hz,noise_nv_per_rthz\n" + rows)


def levels(root, work):
    """pr_reg.spice, with each .include made absolute from the project's spice folder."""
    source = pathlib.Path(root) / "spice" / "pr_reg.spice"
    if not source.is_file():
        raise NoiseError(f"{source}: no such file")
    lines = []
    for line in source.read_text().split("\n"):
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            target = source.parent / match[1]
            if not target.is_file():
                raise NoiseError(f"{source}: included {target} is missing")
            line = f".include {target.resolve()}"
        lines.append(line)
    path = pathlib.Path(work) / "levels.spice"
    path.write_text("\n".join(lines))
    return path


def steps():
    """The control lines of every load: operating point, noise, then the files that budget() reads."""
    lines = []
    for index, (label, amps) in enumerate(LOADS):
        lines += [
            f"* load {label}",
            f"alter @iload[dc] = {amps:g}",
            "op",
            f"write op_{label}.raw v(vout)",
            f"noise v(VOUT) vin_src dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g} 1",
            f"setplot noise{2 * index + 1}",
            f"write spectrum_{label}.raw all",
            f"setplot noise{2 * index + 2}",
            f"write total_{label}.raw onoise_total",
            "",
        ]
    return "\n".join(lines)


def write_deck(work, header, netlist, root):
    for path in (header, netlist, TEMPLATE):
        if not pathlib.Path(path).is_file():
            raise NoiseError(f"{path}: no such file")
    text = string.Template(TEMPLATE.read_text()).substitute(
        header=pathlib.Path(header).resolve(), netlist=pathlib.Path(netlist).resolve(),
        levels=levels(root, work).resolve(), root=pathlib.Path(root).resolve(), steps=steps())
    deck = pathlib.Path(work) / "noise.sp"
    deck.write_text(text)
    return deck


def run_ngspice(deck, work):
    """Run the deck in batch from the work folder, and fail on any error in its log."""
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        # The kit needs HSPICE compatibility, which only a start-up file can set.
        (pathlib.Path(work) / ".spiceinit").write_text("\n".join(KIT_INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(work)
    log = pathlib.Path(work) / "noise.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=environment, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise NoiseError(f"ngspice exited with {done.returncode}, see {log}")
    found = LOG_ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise NoiseError(f"ngspice: {line.strip()} (in {log})")
    if "Using SPARSE" not in text:
        raise NoiseError(f"{log}: ngspice did not use the sparse solver")


def single(path, kind, vector):
    plot, names, values = read_raw(path)
    if not plot or kind not in plot:
        raise NoiseError(f"{path}: plot {plot!r}, expected {kind}")
    if vector not in names or values.shape[0] != 1:
        raise NoiseError(f"{path}: no single value of {vector}")
    return float(values[0, names.index(vector)])


def budget(work, header, netlist, root):
    """Output noise figures of pr_reg at every load, as an ordered dict of name to number.

    work is the folder for the deck, log, raw files and spectra; header loads the models, temperature
    and seed; netlist holds the cells; root is the project root, whose spice levels are included.
    """
    # write and run the deck
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = write_deck(work, header, netlist, root)
    progress(f"running {deck}")
    run_ngspice(deck, work)

    # read each load, checked against the operating point and ngspice's own total
    figures = collections.OrderedDict()
    for label, _ in LOADS:
        progress(f"reading load {label}")
        vout = single(work / f"op_{label}.raw", "Operating Point", "v(vout)")
        if not VOUT_WINDOW[0] < vout < VOUT_WINDOW[1]:
            raise NoiseError(f"load {label}: VOUT is {vout:g} V, so the loop is not regulating")
        plot, names, values = read_raw(work / f"spectrum_{label}.raw")
        if not plot or "Noise Spectral Density" not in plot:
            raise NoiseError(f"spectrum_{label}.raw: plot {plot!r}")
        frequency, total, devices = device_spectra(names, values)
        simulated = single(work / f"total_{label}.raw", "Integrated Noise", "onoise_total")
        ours = integrate(frequency, total, *BAND)
        if abs(ours - simulated) > TOTAL_TOLERANCE * simulated:
            raise NoiseError(f"load {label}: integrated {ours:g} V^2, ngspice {simulated:g} V^2")

        # split the power among the blocks
        figures[f"vout_v_{label}"] = vout
        load, spectrum = load_figures(label, frequency, devices)
        figures.update(load)
        write_spectrum(work / f"noise_spectrum_{label}.csv", frequency, spectrum)
        (work / f"spectrum_{label}.raw").unlink()

    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise NoiseError(f"figures that are not numbers: {', '.join(bad)}")
    return figures


def main():
    """Print the figures of a sign-off command bench, from the folders that signoff gives."""
    try:
        figures = budget(pathlib.Path(os.environ["SIGNOFF_DIR"]), pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                         pathlib.Path(os.environ["SIGNOFF_NETLIST"]), pathlib.Path.cwd())
    except KeyError as error:
        sys.exit(f"noise: {error.args[0]} is not set")
    except NoiseError as error:
        sys.exit(f"noise: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
