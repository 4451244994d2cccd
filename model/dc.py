"""DC output error terms"""

from dataclasses import dataclass

import numpy as np

MID_CODE = 16
TARGET = 1.2


@dataclass
class Terms:
    """The terms of one part at one temperature, one value per load where they follow it."""
    loads: np.ndarray       # A
    systematic: np.ndarray  # FB - REF of the nominal part in its loop at the mid code, V
    offset: float           # the part's own input offset, V
    lsb: np.ndarray         # input-referred DAC step, V per code
    beta: float             # divider ratio FB / VOUT
    ref: float              # reference, V


def input_error(terms, code):
    """FB - REF in the loop: the systematic and random offsets, less the DAC's correction."""
    return terms.systematic + terms.offset - (code - MID_CODE) * terms.lsb


def output(terms, code):
    """VOUT at every load, through the divider."""
    return (terms.ref + input_error(terms, code)) / terms.beta


def error(terms, code):
    """VOUT - 1.2 V at every load."""
    return output(terms, code) - TARGET


def gain_term(drive, diode, gain):
    """The part of the systematic offset that the finite gain leaves: EA's distance from balance over A."""
    return (drive - diode) / gain


@dataclass
class Nominal:
    """The nominal part at one temperature: curves over load, and its balance at the trim load."""
    loads: np.ndarray
    systematic: np.ndarray  # FB - REF in the loop at the mid code, V
    lsb: np.ndarray         # step in the loop, V per code
    offset: float           # balance offset at the trim load, V
    lsb_at: float           # balance step at the trim load, V per code
    ref: float


def part_terms(nominal, offset, lsb, beta):
    """A part's terms from its balance offset, step and divider at the trim load.

    The part's offset less the nominal one is its random offset. Its step follows load as the
    nominal step does, because the DAC's units and the amplifier share one tail."""
    return Terms(
        loads=nominal.loads,
        systematic=nominal.systematic,
        offset=offset - nominal.offset,
        lsb=lsb * nominal.lsb / nominal.lsb_at,
        beta=beta,
        ref=nominal.ref,
    )


def trial_offset(crossing, lsb):
    """What the latch sees in trim mode at each trial code, referred to the input.

    crossing is the code, taken as continuous, at which the amplifier's answer in trim mode
    changes sign. A positive value keeps the bit under trial."""
    return lambda code: (crossing - code) * lsb


def worst_difference(predicted, measured):
    """The largest |model - transistors| over the points that both hold, which must be the same."""
    if set(predicted) != set(measured) or not measured:
        raise ValueError("the model and the transistors hold different points")
    return max(abs(predicted[point] - measured[point]) for point in measured)
