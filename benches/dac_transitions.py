#!/usr/bin/env python3
"""Array transitions by null measurement"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from comparator_offset import (bracket_from_record, decision_control, decisions_at, first_probes,  # noqa: E402
                               inner_probes, pwl)
from converter_run import command_environment, run_ngspice  # noqa: E402
from model.waveforms import read_waveforms  # noqa: E402

BITS = 10
MIDSCALE = 512

# Lower code of each transition measured: its last decision flips at
# (code + 1 - 512) LSB, so -481, -1 and +481 LSB
CODES = (30, 510, 992)

# Search about the transition of a 1.76 Vpp full scale
EXPECTED_FULL_SCALE = 1.76
SEARCH_RANGE = 40e-3
FIRST_PROBES = 9
PROBES = 3
STAGES = 5

# One probe is a frame of four 120 MHz cycles: two of tracking, the pattern
# applied one cycle after TRACK falls, and one comparator evaluation in the last
# low half cycle, which leaves the array 8.3 ns to settle
CYCLE = 8.3333e-9
PROBE = 4 * CYCLE
TRACK_HIGH = 2 * CYCLE
PATTERN_AT = 2.5 * CYCLE
EVALUATE_AT = 3.5 * CYCLE
LEVEL_AFTER_TRACK = 0.3e-9
DECIDE_BEFORE_END = 0.3e-9
START = 50e-9
EDGE = 0.1e-9


def code_pattern(code, bits=BITS):
    """Bottom-plate commands (P, N) for the nine decisions above the last.

    Decision k (k = 9 for the MSB) set to 1 switches the P capacitor of that
    weight to ground and leaves N at VREF, as the SAR logic does. Commands are
    1 for VREF and 0 for ground, ordered as DAC[8] down to DAC[0].
    """
    if not 0 <= code < 2 ** bits or code % 2:
        raise ValueError(f"code {code}: an even code from 0 to {2 ** bits - 2} is needed")
    positive, negative = [], []
    for decision in range(bits - 1, 0, -1):
        high = bool(code >> decision & 1)
        positive.append(0 if high else 1)
        negative.append(1 if high else 0)
    return positive, negative


def ideal_transition(code, full_scale=EXPECTED_FULL_SCALE, bits=BITS):
    """Differential input (V) at which the last decision of a code flips."""
    return (code + 1 - MIDSCALE) * full_scale / 2 ** bits


def implied(transitions, codes=CODES, bits=BITS):
    """Full scale (Vpp) from the two outer transitions and offset (V) from the middle one."""
    missing = [code for code in codes if code not in transitions]
    if missing:
        raise ValueError(f"no transition for code {missing}")
    low, middle, high = sorted(codes)
    lsb = (transitions[high] - transitions[low]) / (high - low)
    if lsb <= 0:
        raise ValueError(f"transitions fall with code: {transitions[low]:.6f} V at {low}, "
                         f"{transitions[high]:.6f} V at {high}")
    offset = transitions[middle] - (middle + 1 - MIDSCALE) * lsb
    return lsb * 2 ** bits, offset


def logic_pwl(points):
    """PWL points of a logic line, 1 standing for VDD."""
    return " ".join(f"{time * 1e9:.4f}n {'{vdd}' if value else '0'}" for time, value in points)


def probe_times(count):
    """Start of every probe frame."""
    return [START + index * PROBE for index in range(count)]


def deck(name, header, netlist, probes):
    """Transient deck with one sampled level and one decision per probe."""
    starts = probe_times(len(probes))
    stop = starts[-1] + PROBE

    # Track pulses
    track = [(0.0, 0)]
    for start in starts:
        track += [(start, 0), (start + EDGE, 1), (start + TRACK_HIGH, 1), (start + TRACK_HIGH + EDGE, 0)]

    # Differential level, changed just after TRACK rises
    level = [(0.0, probes[0][1])]
    for index in range(1, len(probes)):
        at = starts[index] + LEVEL_AFTER_TRACK
        level += [(at, probes[index - 1][1]), (at + EDGE, probes[index][1])]

    # Commands at VREF while tracking, the code's pattern from the third cycle
    commands = {}
    for side in ("p", "n"):
        for bit in range(BITS - 1):
            commands[f"dac{side}{BITS - 2 - bit}"] = [(0.0, 1)]
    for (code, _), start in zip(probes, starts):
        positive, negative = code_pattern(code)
        for side, pattern in (("p", positive), ("n", negative)):
            for bit, value in enumerate(pattern):
                points = commands[f"dac{side}{BITS - 2 - bit}"]
                points += [(start + PATTERN_AT, 1), (start + PATTERN_AT + EDGE, value),
                           (start + PROBE, value), (start + PROBE + EDGE, 1)]

    # Comparator clock, high while it evaluates
    clock = [(0.0, 0)]
    for start in starts:
        clock += [(start + EVALUATE_AT, 0), (start + EVALUATE_AT + EDGE, 1),
                  (start + PROBE, 1), (start + PROBE + EDGE, 0)]

    logic = {"track": track, "compclk": clock, **commands}
    sources = "\n".join(f"V{net.upper()} s{net} 0 PWL({logic_pwl(points)})" for net, points in logic.items())
    resistors = "\n".join(f"R{net.upper()} s{net} {net} 1k" for net in logic)
    return f"""{name}
.include {header}
.include {netlist}
.include {ROOT}/spice/sar_analog.spice

* supplies
VVDD vdd 0 {{vdd}}
VVREF vref 0 {{vref}}

* differential level about 0.45 V through 100 Ohm
VLEVEL level 0 PWL({pwl(level)})
BINP vinp_source 0 V = 0.45 + v(level) / 2
BINN vinn_source 0 V = 0.45 - v(level) / 2
RINP vinp_source vinp 100
RINN vinn_source vinn 100

* logic lines, each through 1 kOhm as from a sg13g2 x1 driver
{sources}
{resistors}

* converter analog core
XA vinp vinn vref vdd 0 track compclk outp outn
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 sar_analog

* comparator outputs into one flop input each
COUTP outp 0 2f
COUTN outn 0 2f

* A 2 ns maximum step gave the same decision at every probe as 20 ps at tt and
* ff_hot, in under a quarter of the time.
.tran 20p {stop * 1e9:.3f}n 0 2n

{decision_control(name)}"""


def simulate(name, header, netlist, probes, folder):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck(name, header, netlist, probes))
    run_ngspice(deck_path, name)
    times = [start + PROBE - DECIDE_BEFORE_END for start in probe_times(len(probes))]
    return decisions_at(read_waveforms(folder / f"{name}.txt"), times)


def search(header, netlist, folder, codes=CODES):
    """Staged search of every transition, all codes in one transient per stage."""
    records = {code: [] for code in codes}
    for stage in range(STAGES):
        probes = []
        for code in codes:
            if stage == 0:
                centre = ideal_transition(code)
                levels = [centre + step for step in first_probes(SEARCH_RANGE, FIRST_PROBES)]
            else:
                levels = inner_probes(bracket_from_record(records[code]), PROBES)
            probes += [(code, level) for level in levels]
        found = simulate(f"stage_{stage + 1}", header, netlist, probes, folder)
        for (code, level), decision in zip(probes, found):
            records[code].append((level, decision))
        print(f"dac_transitions: stage {stage + 1} of {STAGES}, {len(probes)} probes", file=sys.stderr, flush=True)
    return records


def main():
    header, netlist, folder = command_environment("dac_transitions")

    try:
        records = search(header, netlist, folder)
        transitions = {}
        for code, record in records.items():
            low, high = bracket_from_record(record)
            transitions[code] = 0.5 * (low + high)
            print(f"transition_{code}_mv = {transitions[code] * 1e3:.4f}")
        full_scale, offset = implied(transitions)
    except (ValueError, RuntimeError) as error:
        print(f"dac_transitions: {error}", file=sys.stderr)
        return 1
    print(f"full_scale_vpp = {full_scale:.6f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
