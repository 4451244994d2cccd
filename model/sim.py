"""Block decks run through ngspice"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"

# Lines that void a run, after those of the sign-off's own reading of a log.
FAILED = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|failed to|cannot open|^Too (few|many) parameters for subcircuit|"
    r"Transient op finished|singular matrix",
    re.M)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Place:
    """Where the block decks find the sign-off's files and the project."""
    work: Path
    header: Path
    netlist: Path
    root: Path


def fill(template, tokens):
    """Put the run's paths and lists into a deck template."""
    text = (DECKS / template).read_text()
    if "@HOLDCODE@" in text:
        text = text.replace("@HOLDCODE@", (DECKS / "hold_code.spice").read_text())
    for name, value in tokens.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise SimulationError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def run(place, template, name, tokens, temperatures):
    """Run one deck in batch at the temperatures given, and return its rows, each a tag and its numbers."""
    place.work.mkdir(parents=True, exist_ok=True)
    deck = place.work / f"{name}.sp"
    log = place.work / f"{name}.log"
    tokens = {"HEADER": place.header, "NETLIST": place.netlist, "ROOT": place.root, **tokens}
    deck.write_text(fill(template, tokens))
    print(f"running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=place.work, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    bad = FAILED.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:].split("\n", 1)[0]
        raise SimulationError(f"{name}: {line.strip()}; see {log}")
    ran = {round(float(value), 2) for value in TEMPERATURE.findall(text)}
    if ran != {round(float(value), 2) for value in temperatures}:
        raise SimulationError(f"{name}: ran at {sorted(ran)} C, not {sorted(temperatures)} C; see {log}")
    return rows(text, name)


def rows(text, name="deck"):
    """The lines that a deck echoes as a tag followed by numbers."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] in ("balance", "closed", "search", "crossed", "trim"):
            try:
                found.append((words[0], [float(word) for word in words[1:]]))
            except ValueError:
                raise SimulationError(f"{name}: can't read '{line.strip()}'") from None
    return found


def table(found, tag, width):
    """The rows of one tag, checked for their number of values."""
    picked = [values for kind, values in found if kind == tag]
    for values in picked:
        if len(values) != width:
            raise SimulationError(f"a {tag} row has {len(values)} values, not {width}")
    return picked
