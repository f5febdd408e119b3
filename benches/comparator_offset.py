#!/usr/bin/env python3
"""Comparator offset over input common mode"""
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model.waveforms import read_waveforms  # noqa: E402
from converter_run import BLOCK_RUN_NICENESS, command_environment, run_ngspice  # noqa: E402

# Common modes in volts, the locked range first, then the design figures
LOCKED_CMS = (0.5, 0.35, 0.25, 0.15, 0.05)
DESIGN_CMS = (0.015, -0.05)

# Search: a first stage across the whole range, then stages of three probes
# that each cut the bracket to a quarter, 6 uV at the end
SEARCH_RANGE = 25e-3
FIRST_PROBES = 5
PROBES = 3
STAGES = 6

# Widest overlap of low and high decisions taken as the comparator's memory of
# earlier cycles rather than as a broken record
MEMORY_LIMIT = 0.1e-3

# Comparator clock, as in comparator_delay
PERIOD = 8.33e-9
RISE_START = 4.165e-9
SAMPLE_AFTER_RISE = 3.9e-9
STEP_AFTER_RISE = 4.3e-9
EDGE = 0.1e-9

PRINT_LOCK = threading.Lock()


def cm_label(cm):
    """Figure label of a common mode, e.g. 0.015 -> cm_15mv, -0.05 -> cm_m50mv."""
    millivolts = int(round(cm * 1000))
    sign = "m" if millivolts < 0 else ""
    return f"cm_{sign}{abs(millivolts)}mv"


def first_probes(search_range=SEARCH_RANGE, count=FIRST_PROBES):
    """Evenly spaced probes over the whole range, both ends included."""
    return list(np.linspace(-search_range, search_range, count))


def inner_probes(bracket, count=PROBES):
    """Evenly spaced probes inside a bracket, its ends excluded."""
    low, high = bracket
    step = (high - low) / (count + 1)
    return [low + step * (index + 1) for index in range(count)]


def decided(record):
    """Levels decided low and levels decided high, undecided probes left out."""
    lows = [level for level, decision in record if decision is not None and not decision]
    highs = [level for level, decision in record if decision is not None and decision]
    return lows, highs


def bracket_from_record(record, memory_limit=MEMORY_LIMIT):
    """Interval in which the decisions change from low to high.

    A record is a list of (differential input, decision) pairs, the decision
    True when OUTP won. Normally the interval runs from the highest input
    decided low to the lowest input decided high. Where the two overlap,
    because a decision remembers the cycle before, the overlap is returned,
    up to memory_limit wide. A decision of None, a probe that the comparator
    did not resolve within its evaluation phase, narrows nothing.
    """
    if not record:
        raise ValueError("empty decision record")
    lows, highs = decided(record)
    if not lows:
        raise ValueError(f"every decision high down to {min(highs) * 1e3:.3f} mV: offset below the search range")
    if not highs:
        raise ValueError(f"every decision low up to {max(lows) * 1e3:.3f} mV: offset above the search range")
    low, high = max(lows), min(highs)
    if low - high > memory_limit:
        raise ValueError(f"decisions not monotonic: low at {low * 1e3:.4f} mV above high at {high * 1e3:.4f} mV")
    bracket = (low, high) if low < high else (high, low)

    # An undecided probe sits on the threshold, so it must lie in the bracket
    for level, decision in record:
        if decision is None and not bracket[0] - memory_limit <= level <= bracket[1] + memory_limit:
            raise ValueError(f"undecided at {level * 1e3:.4f} mV, outside the bracket "
                             f"{bracket[0] * 1e3:.4f} to {bracket[1] * 1e3:.4f} mV")
    return bracket


def offset_from_record(record, memory_limit=MEMORY_LIMIT):
    """Input-referred offset, the middle of the final interval, and its half width."""
    low, high = bracket_from_record(record, memory_limit)
    return 0.5 * (low + high), 0.5 * (high - low)


def offset_change(offsets, cms=LOCKED_CMS):
    """Largest minus smallest offset over the given common modes."""
    missing = [cm for cm in cms if cm not in offsets]
    if missing:
        raise ValueError(f"no offset at common mode {missing}")
    values = [offsets[cm] for cm in cms]
    return max(values) - min(values)


def schedule(levels_by_cm):
    """Cycle list of (common mode, differential input), one segment per common mode."""
    cycles = []
    for cm, levels in levels_by_cm.items():
        cycles.extend((cm, level) for level in levels)
    return cycles


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.9g}" for time, value in points)


def decision_control(name):
    """Control block that runs a decision deck and writes both outputs and VDD."""
    return f""".control
set num_threads=1
save outp outn vdd
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt outp outn vdd
.endc
.end
"""


def deck(name, header, netlist, cycles):
    """Transient deck with one comparator decision per cycle."""
    cm_points = [(0.0, cycles[0][0])]
    plus_points = [(0.0, cycles[0][1] / 2)]
    minus_points = [(0.0, -cycles[0][1] / 2)]
    for index in range(1, len(cycles)):
        step = RISE_START + (index - 1) * PERIOD + STEP_AFTER_RISE
        (old_cm, old_level), (cm, level) = cycles[index - 1], cycles[index]
        cm_points += [(step, old_cm), (step + EDGE, cm)]
        plus_points += [(step, old_level / 2), (step + EDGE, level / 2)]
        minus_points += [(step, -old_level / 2), (step + EDGE, -level / 2)]
    stop = RISE_START + (len(cycles) - 1) * PERIOD + SAMPLE_AFTER_RISE + 0.1e-9
    return f"""{name}
.include {header}
.include {netlist}

* supply and clock
VDD vdd 0 {{vdd}}
VCLK clkc 0 PULSE(0 {{vdd}} {RISE_START * 1e9:.4f}n 100p 100p 4.065n {PERIOD * 1e9:.2f}n)

* common mode and differential input, stepped in the reset phase
VCM cm 0 PWL({pwl(cm_points)})
VDP srcp cm PWL({pwl(plus_points)})
VDN srcn cm PWL({pwl(minus_points)})

* source resistance and array top plates
XRP srcp inp 0 rppd w=0.5u l=1.7u
XRN srcn inn 0 rppd w=0.5u l=1.7u
XCP inp 0 cap_cmim w=23u l=23u
XCN inn 0 cap_cmim w=23u l=23u

XDUT inp inn clkc outp outn vdd 0 sar_comparator

* logic input load
XLP outp 0 cap_cmim w=1.4u l=1.4u
XLN outn 0 cap_cmim w=1.4u l=1.4u

.options method=gear reltol=1e-4
* A 25 ps step moved no offset by more than one 12 uV bracket against 10 ps,
* at half the run time. A 250 ps maximum step moved the offsets no further
* than the search repeats, and takes about 60 % of the time of 25 ps.
.tran 25p {stop * 1e9:.3f}n 0 250p

{decision_control(name)}"""


def sample_times(count):
    return RISE_START + np.arange(count) * PERIOD + SAMPLE_AFTER_RISE


def decisions(waves, count):
    """Decision of each cycle from OUTP and OUTN late in its evaluation phase."""
    return decisions_at(waves, sample_times(count))


def decisions_at(waves, times):
    """Decision at each instant, True where OUTP is high and OUTN low, None where neither has won."""
    for name in ("time", "outp", "outn", "vdd"):
        if name not in waves:
            raise ValueError(f"no vector {name} in the waveforms")
    if waves["time"][-1] < times[-1]:
        raise ValueError(f"waveforms end at {waves['time'][-1] * 1e9:.2f} ns, before cycle {len(times)}")
    difference = np.interp(times, waves["time"], waves["outp"] - waves["outn"])
    supply = float(np.median(waves["vdd"]))
    return [None if abs(value) < supply / 2 else bool(value > 0) for value in difference]


def simulate(name, header, netlist, cycles, folder):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck(name, header, netlist, cycles))
    run_ngspice(deck_path, name, niceness=BLOCK_RUN_NICENESS)
    return decisions(read_waveforms(folder / f"{name}.txt"), len(cycles))


def stage_chain(header, netlist, folder, cm, stop=None):
    """Staged search at one common mode, one transient per stage in its own folder.

    Returns the record and, when the record stops making sense, the reason.
    The chain also ends before its next stage once stop is set.
    """
    folder.mkdir(parents=True, exist_ok=True)
    record = []
    for stage in range(STAGES):
        if stop is not None and stop.is_set():
            break
        if stage == 0:
            levels = first_probes()
        else:
            try:
                levels = inner_probes(bracket_from_record(record))
            except ValueError as error:
                return record, str(error)
        found = simulate(f"stage_{stage + 1}", header, netlist, schedule({cm: levels}), folder)
        record += list(zip(levels, found))
        undecided = sum(decision is None for decision in found)
        with PRINT_LOCK:
            print(f"comparator_offset: {cm_label(cm)} stage {stage + 1} of {STAGES}, {len(levels)} cycles, "
                  f"{undecided} undecided", flush=True)
    return record, None


def named(error, cm):
    """An error of the same base kind with its common mode in front."""
    kind = next(kind for kind in (ValueError, RuntimeError, OSError) if isinstance(error, kind))
    return kind(f"common mode {cm * 1e3:.0f} mV: {error}")


def search(header, netlist, folder, cms, chain=stage_chain):
    """Staged search of the offset at every common mode, each common mode its own ngspice run.

    A common mode whose record stops making sense leaves the search with its
    reason, and the others go on. A simulation error stops the other chains
    at their next stage and is raised once they have ended.
    """
    stop = threading.Event()

    def guarded(cm):
        try:
            return chain(header, netlist, folder / cm_label(cm), cm, stop)
        except BaseException:
            stop.set()
            raise

    with ThreadPoolExecutor(max_workers=max(len(cms), 1)) as pool:
        runs = {cm: pool.submit(guarded, cm) for cm in cms}
    records, failures = {}, {}
    for cm, run in runs.items():
        try:
            records[cm], reason = run.result()
        except (ValueError, RuntimeError, OSError) as error:
            raise named(error, cm) from error
        if reason is not None:
            failures[cm] = reason
    return records, failures


def offsets_found(records, failures, cms):
    """Offset and half width at each common mode of a search, and the reason for each one left out."""
    offsets, half_widths, left_out = {}, {}, {}
    for cm in cms:
        try:
            if cm in failures:
                raise ValueError(failures[cm])
            offsets[cm], half_widths[cm] = offset_from_record(records[cm])
        except ValueError as error:
            left_out[cm] = str(error)
    return offsets, half_widths, left_out


def main():
    header, netlist, folder = command_environment("comparator_offset")

    cms = LOCKED_CMS + DESIGN_CMS
    try:
        records, failures = search(header, netlist, folder, cms)
    except (ValueError, RuntimeError) as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1

    # Offset at each common mode
    offsets, half_widths, left_out = offsets_found(records, failures, cms)
    for cm in cms:
        if cm in left_out:
            print(f"comparator_offset: no offset at common mode {cm * 1e3:.0f} mV: {left_out[cm]}")
        else:
            print(f"offset_{cm_label(cm)}_mv = {offsets[cm] * 1e3:.4f}")
    print(f"offset_resolution_mv = {max(half_widths.values(), default=0) * 1e3:.4f}")

    # Change over the locked range
    try:
        change = offset_change(offsets)
    except ValueError as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_change_mv = {change * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
