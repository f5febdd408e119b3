"""Switching energy of binary arrays"""
import numpy as np

from model.array import Network


def binary_side(bits, dummy_node):
    """Capacitors 2^(bits-1) C down to C on bottom plates b0 (largest) onward, and a C dummy."""
    capacitors = [("top", f"b{index}", 2.0 ** (bits - 1 - index)) for index in range(bits)]
    capacitors.append(("top", dummy_node, 1.0))
    return Network(capacitors, floating=("top",))


def _check_resolution(resolution):
    if int(resolution) != resolution or not 2 <= resolution <= 16:
        raise ValueError(f"resolution {resolution}: 2 to 16 bits")
    return int(resolution)


def monotonic_energies(resolution, vref=1.0):
    """Energy that each code of a monotonic converter draws from VREF.

    The converter is differential, each side with 2^(n-1) C in all: binary
    capacitors from 2^(n-2) C down to C and a C dummy whose bottom plate stays
    at VREF (1024 units for n = 10). The top plates sample the input with
    every bottom plate at VREF, the MSB decision costs nothing, and after each
    of the n-1 later decisions one capacitor of the higher side falls from
    VREF to ground. The energy is VREF times the charge that the VREF source
    delivers into both sides over those n-1 steps, in C VREF^2 with C = 1 and
    VREF = 1. Resetting the bottom plates for the next sample is not counted.
    Every code is converted once, at the centre of its step.
    """
    resolution = _check_resolution(resolution)
    network = binary_side(resolution - 1, "vref")
    codes = np.arange(2 ** resolution)
    lsb = 2 * vref / 2 ** resolution
    difference = (codes - 2 ** (resolution - 1) + 0.5) * lsb
    top = {"p": vref / 2 + difference / 2, "n": vref / 2 - difference / 2}
    connected = {side: np.ones((codes.size, len(network.driven)), dtype=bool) for side in top}
    energy = np.zeros(codes.size)
    found = np.zeros(codes.size, dtype=int)

    for step in range(resolution):
        # decide on the sampled charge and the switching so far
        higher = top["p"] > top["n"]
        found |= higher.astype(int) << (resolution - 1 - step)
        if step == resolution - 1:
            break

        # ground the next capacitor of the higher side
        column = network.driven_index(f"b{step}")
        for side, switched in (("p", higher), ("n", ~higher)):
            change = np.zeros((codes.size, len(network.driven)))
            change[switched, column] = -vref
            connected[side][switched, column] = False
            top[side] = top[side] + network.floating_change(change)[:, 0]
            energy += vref * network.charge_into(change, connected[side])

    if not np.array_equal(found, codes):
        raise RuntimeError("the binary array did not reproduce every code")
    return energy


def _conventional_side(inputs, resolution, vref):
    # One single-ended array converting its own input, MSB first
    network = binary_side(resolution, "dummy")
    bottoms = [network.driven_index(f"b{index}") for index in range(resolution)]
    count = inputs.size
    levels = np.repeat(inputs[:, None], len(network.driven), axis=1)
    top = np.zeros(count)
    bits = np.zeros((count, resolution), dtype=bool)
    energy = np.zeros(count)

    for step in range(resolution):
        # raise the capacitor under test, keep the decided ones, ground the rest
        raised = np.zeros((count, len(network.driven)), dtype=bool)
        for index in range(step):
            raised[:, bottoms[index]] = bits[:, index]
        raised[:, bottoms[step]] = True
        new_levels = np.where(raised, vref, 0.0)
        change = new_levels - levels
        top = top + network.floating_change(change)[:, 0]
        energy += vref * network.charge_into(change, raised)
        levels = new_levels

        # keep the bit when the input is above the trial level
        bits[:, step] = top < 0

    weights = 2 ** np.arange(resolution - 1, -1, -1)
    return energy, bits.astype(int) @ weights


def conventional_energies(resolution, vref=1.0):
    """Energy that each code of a conventionally switched converter draws from VREF.

    The converter is two single-ended arrays of 2^n C each: binary capacitors
    from 2^(n-1) C down to C and a C dummy on ground (2048 units for n = 10).
    Each array samples on its bottom plates with the top plate at ground, the
    P array its input and the N array the complement, VREF less the input.
    Each of the n steps raises the capacitor under test to VREF, keeps the
    capacitors already decided and grounds the rest, so a dropped bit falls
    back to ground with the next trial. The energy is VREF times the charge
    that the VREF source delivers into both arrays over the n steps, in
    C VREF^2 with C = 1 and VREF = 1, and every code is converted once, at the
    centre of its step.
    """
    resolution = _check_resolution(resolution)
    codes = np.arange(2 ** resolution)
    inputs = (codes + 0.5) * vref / 2 ** resolution
    positive, found = _conventional_side(inputs, resolution, vref)
    negative, complement = _conventional_side(vref - inputs, resolution, vref)
    if not np.array_equal(found, codes) or not np.array_equal(complement, codes[::-1]):
        raise RuntimeError("the binary arrays did not reproduce every code")
    return positive + negative


def average_monotonic(resolution):
    """Mean over every code, in C VREF^2."""
    return float(np.mean(monotonic_energies(resolution)))


def average_conventional(resolution):
    """Mean over every code, in C VREF^2."""
    return float(np.mean(conventional_energies(resolution)))
