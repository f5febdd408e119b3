#!/usr/bin/env python3
"""Comparator memory of the decision before"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from comparator_offset import (DESIGN_CMS, LOCKED_CMS, MEMORY_LIMIT, SEARCH_RANGE,  # noqa: E402
                               bracket_from_record, cm_label, deck, decided, decision_control, decisions,
                               first_probes, inner_probes, simulate)
from converter_run import command_environment, run_ngspice  # noqa: E402
from model.waveforms import read_waveforms  # noqa: E402

CMS = LOCKED_CMS + DESIGN_CMS

# Opening decision of each transient, so that no probe follows the operating point
OPENING = SEARCH_RANGE

# A probe of the memory search follows a decision forced this far beyond the
# threshold. Keep it small, because the bench's input source still holds
# about 0.8 % of an input step at the next clock rise (0.8 ns time constant),
# which would read as memory of about 8 uV per mV of overdrive.
OVERDRIVE = 1e-3

# Shared search: a first stage over the whole range, then three probes a stage
SHARED_STAGES = 4

# Search after a forced decision: one probe a stage, each halving the interval,
# until it is no wider than the resolution
CONDITIONED_STAGES = 10
RESOLUTION = 13e-6

# A conditioned search starts on the shared threshold and steps this far out
GUARD = MEMORY_LIMIT

# Search of the first decision after reset, from the steady threshold outward
RESET_REACH = 2 * MEMORY_LIMIT
RESET_STAGES = 9
RESET_RESOLUTION = 25e-6

# Side of the threshold on which each forcing decision falls
CONDITIONS = {"high": 1, "low": -1}


def threshold(record):
    """Middle of the interval in which a record's decisions turn from low to high, and its half width."""
    low, high = bracket_from_record(record)
    return 0.5 * (low + high), 0.5 * (high - low)


def width(record):
    """Width of the interval in which a record turns, infinite while it has no turn."""
    lows, highs = decided(record)
    if not lows or not highs:
        return float("inf")
    low, high = bracket_from_record(record)
    return high - low


def next_level(record, start, reach=GUARD, step=RESOLUTION):
    """Next probe of a one-probe search: the middle of the interval, or a step outside it."""
    lows, highs = decided(record)

    # Step to either side in turn while every probe stayed undecided, because
    # such a probe sits within microvolts of the threshold
    if not lows and not highs:
        tries = len(record)
        return start + (-1) ** tries * step * tries
    if not highs:
        return max(lows) + max(reach, max(lows) - min(lows))
    if not lows:
        return min(highs) - max(reach, max(highs) - min(highs))
    return inner_probes(bracket_from_record(record), count=1)[0]


def run_stage(name, header, netlist, folder, probes):
    """Decisions of one transient of probes, each a (common mode, forcing, level).

    A forcing is None or a (level, decision) pair, and a forced probe follows
    that decision. The transient opens with a decision forced by a large
    input, so that no forcing or probe follows the operating point.
    """
    cycles, slots, forced = [], [], []
    for cm, forcing, level in probes:
        for force, expected in [(OPENING, True)] * (not cycles) + [forcing] * (forcing is not None):
            forced.append((len(cycles), expected))
            cycles.append((cm, force))
        slots.append(len(cycles))
        cycles.append((cm, level))
    found = simulate(name, header, netlist, cycles, folder)

    # Stop when a forcing decision failed, since its probe then follows the wrong state
    for index, expected in forced:
        if found[index] is None or bool(found[index]) != expected:
            raise RuntimeError(f"{name}: the forcing decision of cycle {index + 1} came out {found[index]}")
    return [found[index] for index in slots]


def shared_search(header, netlist, folder, cms=CMS, stages=SHARED_STAGES):
    """Offset search with probes that follow whatever came before, as in comparator_offset."""
    records = {cm: [] for cm in cms}
    for stage in range(stages):
        probes = []
        for cm in cms:
            levels = first_probes() if stage == 0 else inner_probes(
                bracket_from_record(records[cm], memory_limit=float("inf")))
            probes += [(cm, None, level) for level in levels]
        found = run_stage(f"shared_{stage + 1}", header, netlist, folder, probes)
        for (cm, _, level), decision in zip(probes, found):
            records[cm].append((level, decision))
        print(f"comparator_memory: shared stage {stage + 1} of {stages}, {len(probes)} probes", flush=True)
    return records


def conditioned_levels(record, middle):
    """Next probes of a conditioned search: none once its interval is narrow enough."""
    if width(record) <= RESOLUTION:
        return []
    return [next_level(record, middle, GUARD)]


def conditioned_search(header, netlist, folder, shared, stages=CONDITIONED_STAGES):
    """Records of probes that each follow a decision forced high or low."""
    middle = {cm: 0.5 * sum(bracket_from_record(record, memory_limit=float("inf"))) for cm, record in shared.items()}
    records = {(cm, condition): [] for cm in shared for condition in CONDITIONS}
    for stage in range(stages):
        keys, probes = [], []
        for (cm, condition), record in records.items():
            forcing = (middle[cm] + CONDITIONS[condition] * OVERDRIVE, condition == "high")
            for level in conditioned_levels(record, middle[cm]):
                keys.append((cm, condition))
                probes.append((cm, forcing, level))
        if not probes:
            break
        found = run_stage(f"conditioned_{stage + 1}", header, netlist, folder, probes)
        for key, (_, _, level), decision in zip(keys, probes, found):
            records[key].append((level, decision))
        print(f"comparator_memory: conditioned stage {stage + 1}, {len(probes)} probes", flush=True)
    return records


def first_decisions(name, header, netlist, probes, folder):
    """First decision after the operating point at each (common mode, level), all in one ngspice run.

    The operating point is the limit of an arbitrarily long reset. Each probe
    reruns the one-cycle deck with its sources altered, which keeps the
    mismatch sample and saves loading the models again.
    """
    text = deck(name, header, netlist, probes[:1])
    control = decision_control(name)
    if control not in text:
        raise RuntimeError(f"{name}: no control block to replace in the deck")
    steps = []
    for index, (cm, level) in enumerate(probes):
        steps += [f"alter @vcm[pwl] = [ 0 {cm:.9g} ]", f"alter @vdp[pwl] = [ 0 {level / 2:.9g} ]",
                  f"alter @vdn[pwl] = [ 0 {-level / 2:.9g} ]", "run", f"wrdata {name}_{index}.txt outp outn vdd"]
    lines = [".control", "set num_threads=1", "save outp outn vdd", "set wr_singlescale", "set wr_vecnames", *steps,
             ".endc", ".end", ""]
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text.replace(control, "\n".join(lines)))
    run_ngspice(deck_path, name)
    return [decisions(read_waveforms(folder / f"{name}_{index}.txt"), 1)[0] for index in range(len(probes))]


def reset_search(header, netlist, folder, steady, stages=RESET_STAGES):
    """Records of first decisions after the operating point, one stage of every open common mode a run."""
    records = {cm: [] for cm in steady}
    for stage in range(stages):
        probes = [(cm, next_level(records[cm], middle, RESET_REACH, RESET_RESOLUTION)) for cm, middle in steady.items()
                  if width(records[cm]) > RESET_RESOLUTION]
        if not probes:
            break
        found = first_decisions(f"reset_{stage + 1}", header, netlist, probes, folder)
        for (cm, level), decision in zip(probes, found):
            records[cm].append((level, decision))
        print(f"comparator_memory: reset stage {stage + 1}, {len(probes)} probes", flush=True)
    return records


def searches(header, netlist, folder):
    """Records of the shared, conditioned and after-reset searches, in that order."""
    shared = shared_search(header, netlist, folder)
    conditioned = conditioned_search(header, netlist, folder, shared)
    steady = {cm: 0.5 * (threshold(conditioned[(cm, "high")])[0] + threshold(conditioned[(cm, "low")])[0])
              for cm in shared}
    after_reset = reset_search(header, netlist, folder, steady)
    return {"shared": shared, "conditioned": conditioned, "reset": after_reset}


def memories(conditioned, after_reset):
    """Memory and half width at each common mode: after high less after low, and after reset less steady."""
    result = {}
    for cm in after_reset:
        high, high_width = threshold(conditioned[(cm, "high")])
        low, low_width = threshold(conditioned[(cm, "low")])
        reset, reset_width = threshold(after_reset[cm])
        steady = 0.5 * (high + low)
        result[cm] = {"high": high, "low": low, "memory": high - low, "memory_width": high_width + low_width,
                      "after_reset": reset - steady,
                      "after_reset_width": reset_width + 0.5 * (high_width + low_width)}
    return result


def write_records(path, records):
    """Every probe of every record, one a line, for a look after the run."""
    with open(path, "w") as stream:
        stream.write("search common_mode_v level_mv decision\n")
        for name, group in records.items():
            for key, record in group.items():
                cm, condition = key if isinstance(key, tuple) else (key, name)
                for level, decision in sorted(record):
                    stream.write(f"{condition} {cm:g} {level * 1e3:.5f} {decision}\n")


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("no memory figures")
    return max(values, key=abs)


def main():
    header, netlist, folder = command_environment("comparator_memory")

    try:
        records = searches(header, netlist, folder)
        write_records(folder / "records.txt", records)
        found = memories(records["conditioned"], records["reset"])
    except (ValueError, RuntimeError, OSError) as error:
        print(f"comparator_memory: {error}", file=sys.stderr)
        return 1

    # Thresholds and memory at each common mode
    for cm in CMS:
        label = cm_label(cm)
        print(f"threshold_after_high_{label}_mv = {found[cm]['high'] * 1e3:.4f}")
        print(f"threshold_after_low_{label}_mv = {found[cm]['low'] * 1e3:.4f}")
        print(f"memory_{label}_mv = {found[cm]['memory'] * 1e3:.4f}")
        print(f"memory_after_reset_{label}_mv = {found[cm]['after_reset'] * 1e3:.4f}")

    # Worst of each kind, and the resolution
    print(f"memory_worst_mv = {worst([item['memory'] for item in found.values()]) * 1e3:.4f}")
    print(f"memory_after_reset_worst_mv = {worst([item['after_reset'] for item in found.values()]) * 1e3:.4f}")
    widths = [item[key] for item in found.values() for key in ("memory_width", "after_reset_width")]
    print(f"memory_resolution_mv = {max(widths) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
