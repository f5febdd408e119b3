"""Static linearity"""
from dataclasses import dataclass

import numpy as np

from model.array import GROUPS, drawn_array

BITS = 10


@dataclass(eq=False)
class Linearity:
    """DNL and INL (LSB) of the inner codes 1 to 2^n - 2."""

    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray


def ramp(full_scale, per_code=32, overrange=1.02, codes=2 ** BITS):
    """Slow differential ramp (V) that runs evenly past both ends of the full scale."""
    if not np.isfinite(full_scale) or full_scale <= 0:
        raise ValueError(f"full scale {full_scale} V")
    if per_code < 1 or overrange <= 1:
        raise ValueError("a ramp needs at least one sample per code and some overrange")
    count = int(round(per_code * codes * overrange))
    half = 0.5 * overrange * full_scale
    return np.linspace(-half, half, count)


def code_density(codes, bits=BITS):
    """DNL and INL from the code histogram of a ramp that overdrives both ends.

    The end codes take the overrange, so their counts are dropped, and one
    LSB is the mean count of the inner codes. The INL of a code is the sum of
    the DNL up to it, so it lies at the code's upper transition on the line
    through the first and last transitions and ends at zero. A missing code
    has a DNL of -1.
    """
    codes = np.asarray(codes, dtype=float)
    top = 2 ** bits - 1
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a list of numbers")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    if codes.min() < 0 or codes.max() > top:
        raise ValueError(f"codes must lie from 0 to {top}")
    counts = np.bincount(codes.astype(np.int64), minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = counts[1:top]
    if inner.mean() < 4:
        raise ValueError(f"{inner.mean():.1f} samples per code, at least 4 needed")

    dnl = inner / inner.mean() - 1
    return Linearity(np.arange(1, top), dnl, np.cumsum(dnl))


def worst(values):
    """Value of the largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return float(values.flat[np.argmax(np.abs(values))])


def msb_transition_dnl(weights_p, weights_n):
    """DNL (LSB) of codes 512 and 511 from both sides' weights.

    Code 512 runs from the MSB transition to the point where P has dropped
    its MSB group and N every other group, and code 511 the other way round,
    so each width crosses the two sides. One LSB is the sum of both sides'
    weights over 1022.
    """
    positive = np.asarray(weights_p, dtype=float)
    negative = np.asarray(weights_n, dtype=float)
    for name, weights in (("weights_p", positive), ("weights_n", negative)):
        if weights.shape != (len(GROUPS),) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
            raise ValueError(f"{name} must be {len(GROUPS)} positive numbers")
    lsb = (positive.sum() + negative.sum()) / (2 ** BITS - 2)
    upper = (positive[0] - negative[1:].sum()) / lsb - 1
    lower = (negative[0] - positive[1:].sum()) / lsb - 1
    return upper, lower


def msb_dnl_monte_carlo(count, unit_sigma, seed=1, **side_options):
    """DNL of code 512 over count mismatch draws of both sides."""
    if int(count) != count or count < 2:
        raise ValueError(f"{count} draws")
    generator = np.random.default_rng(seed)
    values = np.empty(int(count))
    for draw in range(int(count)):
        array = drawn_array(generator, unit_sigma, **side_options)
        values[draw] = msb_transition_dnl(array.positive.weights(), array.negative.weights())[0]
    return values
