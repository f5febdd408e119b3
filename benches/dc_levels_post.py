#!/usr/bin/env python3
"""DC level codes"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.waveforms import crossings, read_waveforms, value_at  # noqa: E402

CODE_BITS = 10


def conversions(waves, threshold):
    """Pair each output word with the differential input held at its sampling edge."""
    time = waves["time"]
    valid_rise = crossings(time, waves["dvalid"], threshold, rising=True)
    valid_fall = crossings(time, waves["dvalid"], threshold, rising=False)
    track_fall = crossings(time, waves["track"], threshold, rising=False)
    results = []
    for start in valid_rise:
        ends = valid_fall[valid_fall > start]
        samples = track_fall[track_fall < start]
        if len(ends) == 0 or len(samples) == 0:
            continue
        middle = 0.5 * (start + ends[0])
        code = 0
        for bit in range(CODE_BITS):
            if value_at(time, waves[f"dout{bit}"], middle) > threshold:
                code |= 1 << bit
        results.append((float(value_at(time, waves["vdiff"], samples[-1])), code))
    return results


def endpoint_error(levels, codes):
    """Largest code error after a straight line through the two end levels."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(levels) < 3:
        raise ValueError("an endpoint fit needs at least three levels")
    low, high = np.argmin(levels), np.argmax(levels)
    if codes[high] == codes[low]:
        raise ValueError("the end levels give one code, so the gain is unknown")
    slope = (codes[high] - codes[low]) / (levels[high] - levels[low])
    line = codes[low] + slope * (levels - levels[low])
    return float(np.max(np.abs(codes - line))), float(slope)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    expected = int(sys.argv[1]) if len(sys.argv) > 1 else 16
    threshold = 0.5 * float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # pair words with levels
    waves = read_waveforms(os.path.join(folder, "dc_levels.txt"))
    pairs = conversions(waves, threshold)
    print(f"dc_levels: {len(pairs)} words read", file=sys.stderr)
    if len(pairs) < expected:
        sys.exit(f"dc_levels: {len(pairs)} words, {expected} levels were applied")
    pairs = pairs[:expected]
    levels = [level for level, _ in pairs]
    codes = [code for _, code in pairs]
    for level, code in pairs:
        print(f"dc_levels: {level:+.5f} V -> {code}", file=sys.stderr)

    # fit the end points
    error, slope = endpoint_error(levels, codes)
    low, high = int(np.argmin(levels)), int(np.argmax(levels))
    print(f"code_error_lsb = {error:.4g}")
    print(f"code_low = {codes[low]}")
    print(f"code_high = {codes[high]}")
    print(f"full_scale_vpp = {1024 / slope:.5g}")


if __name__ == "__main__":
    main()
