#!/usr/bin/env python3
"""Converter cases"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from dc_levels_post import conversions, endpoint_error  # noqa: E402
from model.waveforms import figures, read_waveforms  # noqa: E402
from converter_run import COSIM, run_length, run_ngspice, signoff_inputs  # noqa: E402

CONFIG = ROOT / "signoff" / "telemetry_sar.toml"
CASE_FOLDER = ROOT / "build" / "converter_cases"
CASE_CONFIG_NAME = "telemetry_sar_cases"

FRAME = 100e-9
COMMON_MODE = 0.45
INPUT_LINES = ("BINP vinp_source 0 V = {cm} + v(level) / 2", "BINN vinn_source 0 V = {cm} - v(level) / 2")
RESET_LINES = ("VRSTN rst_n_source 0 PWL(0 0 ", ".ic v(xa.xswitchp.boost)=0")


@dataclass(frozen=True)
class Case:
    """One converter run and the largest values of the figures that judge it."""
    name: str
    corner: str
    kind: str
    checks: tuple
    expected: str
    common_mode: float = COMMON_MODE
    level: float = 0.0
    words: int = 8
    samples: int = 0


# Top DC level of the fast-mode deck, about 95 % of the measured half scale
NEAR_FULL_SCALE = 0.83714

# The converter's full scale is 1.8 alpha Vpp, with alpha from 0.97 to 1
ALPHA_RANGE = (0.97, 1.0)

LEVELS_EXPECTED = "code error at most 3 LSB after an endpoint fit"

# Fixed-seed mismatch draws of the 16-level run at each of its corners
MISMATCH_SAMPLES = 3
RESET_EXPECTED = ("first word within 1 LSB of the settled words, which spread over at most 1 LSB "
                  "and lie within 3 LSB of the code for a 1.746 to 1.8 Vpp full scale")
RESET_CHECKS = (("first_code_error_lsb", 1), ("settled_spread_lsb", 1), ("settled_code_offset_lsb", 3))

CASES = [
    Case("midscale_tt", "tt", "midscale", (("bad_words", 0),), "every word 511 or 512", words=8),
    Case("common_mode_042_tt", "tt", "levels", (("code_error_lsb", 3),), LEVELS_EXPECTED, common_mode=0.42),
    Case("common_mode_048_tt", "tt", "levels", (("code_error_lsb", 3),), LEVELS_EXPECTED, common_mode=0.48),
    Case("reset_ss_hot", "ss_hot", "reset", RESET_CHECKS, RESET_EXPECTED, level=NEAR_FULL_SCALE, words=4),
    Case("reset_ff_hot", "ff_hot", "reset", RESET_CHECKS, RESET_EXPECTED, level=NEAR_FULL_SCALE, words=4),
    Case("mismatch_tt", "tt", "levels", (("code_error_lsb", 3),), LEVELS_EXPECTED, samples=MISMATCH_SAMPLES),
    Case("mismatch_ss_cold", "ss_cold", "levels", (("code_error_lsb", 3),), LEVELS_EXPECTED,
         samples=MISMATCH_SAMPLES),
    Case("mismatch_ff_hot", "ff_hot", "levels", (("code_error_lsb", 3),), LEVELS_EXPECTED,
         samples=MISMATCH_SAMPLES),
]


# Measurements

def midscale_misses(codes):
    """Words other than 511 or 512, with zero differential input."""
    if len(codes) == 0:
        raise ValueError("no words to judge")
    return [int(code) for code in codes if code not in (511, 512)]


def first_code_error(codes):
    """First word after reset against the median of the words that follow it, and their spread."""
    if len(codes) < 3:
        raise ValueError(f"{len(codes)} words, at least 3 are needed to judge the first")
    settled = np.asarray(codes[1:], dtype=float)
    reference = float(np.median(settled))
    return abs(codes[0] - reference), reference, float(np.ptp(settled))


def code_window(level, alpha_range=ALPHA_RANGE):
    """Lowest and highest ideal code of a differential level over the full-scale range."""
    codes = [511.5 + level * 1024 / (1.8 * alpha) for alpha in alpha_range]
    return min(codes), max(codes)


def window_offset(code, window):
    """How far a code lies outside a window, zero inside it."""
    low, high = window
    return max(low - code, code - high, 0.0)


def judge(case, found):
    """Each checked figure of one case with its pass or miss, from the figures of its run."""
    results = []
    for name, limit in case.checks:
        if name not in found:
            raise ValueError(f"{case.name}: the run gave no '{name}'")
        if not np.isfinite(found[name]):
            raise ValueError(f"{case.name}: {name} is not finite")
        results.append((name, found[name], found[name] <= limit))
    return results


# Decks

def harness(root, common_mode):
    """Converter testbench with the input common mode set."""
    text = (root / "benches" / "converter.inc").read_text().replace("$ROOT", str(root))
    for line in INPUT_LINES:
        nominal = line.format(cm=f"{COMMON_MODE:g}")
        if text.count(nominal) != 1:
            raise ValueError(f"converter.inc: expected one line '{nominal}'")
        text = text.replace(nominal, line.format(cm=f"{common_mode:g}"))

    # The reset case depends on these, so a testbench without them must stop the run
    for line in RESET_LINES:
        if text.count(line) != 1:
            raise ValueError(f"converter.inc: expected one line starting '{line}'")
    return text


def fast_levels(root):
    """Level source and transient line of the fast-mode DC deck."""
    lines = (root / "benches" / "dc_levels_fast.sp").read_text().splitlines()
    source, tran = [], None
    for index, line in enumerate(lines):
        if line.upper().startswith("VLEVEL "):
            source.append(line)
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                source.append(follow)
        elif line.lower().startswith(".tran "):
            tran = line
    if not source or tran is None:
        raise ValueError("dc_levels_fast.sp: no VLEVEL source or no .tran line")
    return "\n".join(source), tran


def stop_time(words):
    """The frames that carry the words, and a margin for the last DVALID."""
    return run_length(words, FRAME)


def transient_stop(line):
    """Stop time (s) of a '.tran step stop' line given in ns, with or without start and maximum step."""
    time = r"[0-9.]+(?:e[-+]?[0-9]+)?[a-z]*"
    match = re.fullmatch(rf"\.tran\s+\S+\s+([0-9.]+)n(?:\s+{time}\s+{time})?\s*", line.strip(),
                         flags=re.IGNORECASE)
    if not match:
        raise ValueError(f"'{line}': expected '.tran STEP STOPn' or '.tran STEP STOPn START TMAX'")
    return float(match.group(1)) * 1e-9


def stimulus(case, root=ROOT):
    """Level source, transient line and stop time of one case."""
    if case.kind == "levels":
        level_source, tran = fast_levels(root)
    else:
        level_source = f"VLEVEL level 0 {case.level}"
        tran = f".tran 20p {stop_time(case.words) * 1e9:.2f}n"
    return level_source, tran, transient_stop(tran)


def deck(case, header, netlist, harness_path, cosim, root=ROOT):
    level_source, tran, _ = stimulus(case, root)
    return f"""converter case {case.name}
.include {header}
.include {netlist}
.include {harness_path}
.model sar_logic_model d_cosim(simulation="{cosim}" delay=50p)

* fast mode
VMODE mode_source 0 {{vdd}}
RMODE mode_source mode 1k

* differential level
{level_source}

{tran}

.control
set num_threads=1
save track dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 level
run
let vdiff = v(level)
set wr_singlescale
set wr_vecnames
wrdata case.txt track dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdiff
.endc
.end
"""


# One case inside signoff

def simulate(case, folder, header, netlist):
    """Write and run one case's deck in its own folder, and return its waveforms."""
    harness_path = folder / "converter_case.inc"
    harness_path.write_text(harness(ROOT, case.common_mode))
    deck_path = folder / f"{case.name}.sp"
    deck_path.write_text(deck(case, header, netlist, harness_path, COSIM))
    data = folder / "case.txt"
    data.unlink(missing_ok=True)

    # Run ngspice
    print(f"converter_cases: simulating {case.name} in {folder}", file=sys.stderr, flush=True)
    run_ngspice(deck_path, case.name)

    # Check that the run reached its end
    waves = read_waveforms(data)
    _, _, stop = stimulus(case)
    if waves["time"][-1] < 0.999 * stop:
        raise RuntimeError(f"run stopped at {waves['time'][-1] * 1e9:.4g} ns")
    return waves


def run_case(case):
    header, netlist, folder, threshold = signoff_inputs("converter_cases")

    # Simulate and pair words with levels
    try:
        waves = simulate(case, folder, header, netlist)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"converter_cases: {case.name} failed: {error}")
    pairs = conversions(waves, threshold)
    levels = [level for level, _ in pairs]
    codes = [code for _, code in pairs]
    for level, code in pairs:
        print(f"converter_cases: {level:+.5f} V -> {code}", file=sys.stderr)
    expected_words = 16 if case.kind == "levels" else case.words
    if len(codes) < expected_words:
        sys.exit(f"converter_cases: {case.name} gave {len(codes)} words, {expected_words} expected")

    # Measure the case's figures
    if case.kind == "midscale":
        lines = [f"bad_words = {len(midscale_misses(codes))}", f"code_min = {min(codes)}",
                 f"code_max = {max(codes)}"]
    elif case.kind == "levels":
        levels, codes = levels[:16], codes[:16]
        error, slope = endpoint_error(levels, codes)
        lines = [f"code_error_lsb = {error:.4g}", f"code_low = {codes[int(np.argmin(levels))]}",
                 f"code_high = {codes[int(np.argmax(levels))]}", f"full_scale_vpp = {1024 / slope:.5g}"]
    else:
        error, settled, spread = first_code_error(codes[:case.words])
        lines = [f"first_code = {codes[0]}", f"settled_code = {settled:g}", f"first_code_error_lsb = {error:g}",
                 f"settled_spread_lsb = {spread:g}",
                 f"settled_code_offset_lsb = {window_offset(settled, code_window(case.level)):.3g}"]

    # Print the figures, and leave them where the case list reads them
    lines.insert(0, f"words = {len(codes)}")
    print("\n".join(lines))
    CASE_FOLDER.mkdir(parents=True, exist_ok=True)
    record_path(case, os.environ.get("SIGNOFF_SEED")).write_text("\n".join(lines) + "\n")


def record_path(case, seed=None):
    """Figures of one case, or of one mismatch sample of it."""
    if case.samples:
        if seed is None:
            raise ValueError(f"{case.name}: a mismatch case needs SIGNOFF_SEED")
        return CASE_FOLDER / f"{case.name}.seed_{seed}.figures"
    return CASE_FOLDER / f"{case.name}.figures"


def case_records(case):
    """Figure files that a case's run left, one for each mismatch sample."""
    if case.samples:
        return sorted(CASE_FOLDER.glob(f"{case.name}.seed_*.figures"))
    path = record_path(case)
    return [path] if path.exists() else []


# All cases through signoff sim

def case_config(folder, config=CONFIG):
    """A configuration that adds one command bench per case to the project's own."""
    with open(config, "rb") as stream:
        cells = tomllib.load(stream).get("library", {}).get("cells", [])
    if not cells:
        raise ValueError(f"{config}: no [library] cells")
    cell_list = ", ".join(f'"{cell}"' for cell in cells)
    lines = [f'include = "{config.relative_to(ROOT)}"', f'name = "{CASE_CONFIG_NAME}"', ""]
    for case in CASES:
        lines += ["[[bench]]", f'name = "{case.name}"',
                  f'command = "python3 benches/converter_cases.py --case {case.name}"',
                  f"cell = [{cell_list}]", ""]

        # A row with samples is what makes signoff draw mismatch for the bench
        if case.samples:
            name, limit = case.checks[0]
            lines += ["[[spec]]", f'name = "{case.name}"', f'figure = "{case.name}.{name}"', f"max = {limit}",
                      f"samples = {case.samples}", f'corners = ["{case.corner}"]',
                      'reason = "a converter case outside CI, at the corner that it names"', ""]
    path = folder / f"{CASE_CONFIG_NAME}.toml"
    path.write_text("\n".join(lines))
    return path


def run_all(selected):
    if not COSIM.exists():
        sys.exit(f"converter_cases: {COSIM} is missing, run 'make cosim' first")
    CASE_FOLDER.mkdir(parents=True, exist_ok=True)
    config = case_config(CASE_FOLDER)

    # Run the cases one after another
    rows, broken = [], []
    for case in selected:
        command = ["signoff", "sim", str(config.relative_to(ROOT)), case.name, "--corner", case.corner]
        if case.samples:
            command += ["--samples", str(case.samples)]
        print(f"converter_cases: {case.name} at {case.corner}: {' '.join(command)}", flush=True)
        for record in case_records(case):
            record.unlink()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log = CASE_FOLDER / f"{case.name}.log"
        log.write_text(result.stdout + result.stderr)
        try:
            # A mismatch case's own row exits with 1 when missed, which its records then show
            allowed = (0, 1) if case.samples else (0,)
            if result.returncode not in allowed:
                raise RuntimeError(f"signoff sim exited with {result.returncode}, see {log}")
            records = case_records(case)
            if len(records) != max(case.samples, 1):
                raise RuntimeError(f"the run left {len(records)} figure files, see {log}")
            results = [(record, judge(case, figures(record.read_text()))) for record in records]
        except (RuntimeError, ValueError) as error:
            print(f"converter_cases: {case.name} at {case.corner} could not run: {error}", flush=True)
            broken.append(case.name)
            continue
        for record, checks in results:
            where = case.corner + (f" {record.suffixes[0].lstrip('.').replace('_', ' ')}" if case.samples else "")
            verdict = "pass" if all(passed for _, _, passed in checks) else "MISS"
            found = ", ".join(f"{name} = {value:g}" for name, value, _ in checks)
            rows.append((case, where, found, verdict))
            print(f"converter_cases: {case.name} at {where}: {found}, expected {case.expected}: {verdict}",
                  flush=True)

    # Summarise
    print("\n| case | corner | figures | expected | result |")
    print("|---|---|---|---|---|")
    for case, where, found, verdict in rows:
        print(f"| {case.name} | {where} | {found} | {case.expected} | {verdict} |")
    misses = [f"{case.name} at {where}" for case, where, _, verdict in rows if verdict != "pass"]
    print(f"\nconverter_cases: {len(rows) - len(misses)} passed, {len(misses)} missed"
          f"{' (' + ', '.join(misses) + ')' if misses else ''}, {len(broken)} could not run"
          f"{' (' + ', '.join(broken) + ')' if broken else ''}")
    if broken:
        sys.exit(1)


def main():
    names = [case.name for case in CASES]
    parser = argparse.ArgumentParser(description="Converter cases outside CI")
    parser.add_argument("--case", choices=names, help="run one case inside signoff")
    parser.add_argument("--only", nargs="+", choices=names, help="run these cases through signoff sim")
    arguments = parser.parse_args()
    if arguments.case:
        run_case(next(case for case in CASES if case.name == arguments.case))
    else:
        run_all([case for case in CASES if not arguments.only or case.name in arguments.only])


if __name__ == "__main__":
    main()
