"""Trim search and the trimmed error of drawn parts"""

import numpy as np

from model import dc

BITS = 5
CODES = np.arange(2 ** BITS)


def search(offset):
    """Successive approximation as trim_sar runs it.

    offset(code) is the amplifier's input offset at that code. A positive offset keeps the
    bit under trial, because a higher code corrects more."""
    code = dc.MID_CODE
    for bit in reversed(range(BITS)):
        if offset(code) <= 0:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def best_code(offset):
    """The code of least |offset|."""
    return int(CODES[np.argmin([abs(offset(code)) for code in CODES])])


def drawn_parts(nominal_own, nominal_other, spread, count, seed):
    """The worst |VOUT - 1.2 V| over load of count drawn parts, trimmed at one temperature.

    spread holds the mean and covariance of the part terms: offset, step, divider ratio and
    trim-mode crossing at the trim temperature, then offset, step and divider ratio at the other. Each part is searched at the
    trim temperature, then run at every load there and at the other end of the range."""
    generator = np.random.default_rng(seed)
    draws = generator.multivariate_normal(spread["mean"], spread["covariance"], size=count)
    own, other = [], []
    for offset, lsb, beta, crossing, offset_other, lsb_other, beta_other in draws:
        code = search(dc.trial_offset(crossing, lsb))
        own.append(np.max(abs(dc.error(dc.part_terms(nominal_own, offset, lsb, beta), code))))
        moved = dc.part_terms(nominal_other, offset_other, lsb_other, beta_other)
        other.append(np.max(abs(dc.error(moved, code))))
    return np.array(own), np.array(other)


def summary(worst, limit):
    """Mean, sigma, worst and the share inside the limit, of each part's worst error."""
    return {
        "mean": float(np.mean(worst)),
        "sigma": float(np.std(worst, ddof=1)),
        "worst": float(np.max(worst)),
        "inside": float(np.mean(worst <= limit)),
    }
