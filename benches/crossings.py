#!/usr/bin/env python3
"""Corner crossings"""
import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "telemetry_sar.toml"
FOLDER = ROOT / "build" / "crossings"
CONFIG_NAME = "telemetry_sar_crossings"
PARALLEL_RUNS = 2


@dataclass(frozen=True)
class Crossing:
    """A corner outside the four sign-off corners, at vref = 0.9 V."""
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = ""

    def describe(self):
        passives = f", {self.passives} passives" if self.passives else ""
        return f"{self.process}{passives}, {self.vdd:g} V, {self.temp:g} C"

    def toml(self):
        lines = ["[[corner]]", f'name = "{self.name}"', f'process = "{self.process}"', f"vdd = {self.vdd}",
                 f"temp = {self.temp}"]
        if self.passives:
            lines += [f'{kind} = "{self.passives}"' for kind in ("res", "cap", "hbt")]
        return "\n".join(lines + ["params = {vref = 0.9}", ""])


@dataclass(frozen=True)
class Bench:
    """A bench run once at each crossing, and the figures that the table shows."""
    name: str
    shown: tuple = ()
    options: tuple = ()
    sample: int = 0


CROSSINGS = [
    Crossing("ss_1v08_m40", "ss", 1.08, -40),
    Crossing("ff_1v08_85", "ff", 1.08, 85),
    Crossing("ff_1v32_m40", "ff", 1.32, -40),
    Crossing("ss_bcs_1v2_27", "ss", 1.2, 27, "bcs"),
    Crossing("ff_wcs_1v2_27", "ff", 1.2, 27, "wcs"),
]

BENCHES = [
    Bench("comparator_delay", ("decision_time_ns", "decision_time_cm_15mv_ns", "decision_time_cm_m50mv_ns")),
    # signoff sim takes 0 or at least 2 samples, and 0 runs without mismatch, so
    # two samples are run and the table shows the first (seed 1)
    Bench("comparator_offset", ("offset_change_mv", "offset_cm_500mv_mv", "offset_cm_50mv_mv"),
          ("--samples", "2"), sample=1),
    Bench("sampler_sfdr", ("sfdr_db", "hd2_dbc", "hd3_dbc", "track_error_mv", "stress_gate_v", "stress_drain_v")),
    # Its row is a sigma over 30 samples, so the row's own samples are run
    Bench("msb_dnl", ("dnl_lsb", "bridge_dnl_lsb", "alpha_p")),
    Bench("dac_transitions"),
]

SUMMARY_ITEM = re.compile(r"^([A-Za-z_]\w*)=([-+0-9.].*|nan|inf)$")
LOG_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:[0-9.]+(?:[eE][-+]?\d+)?|nan|inf))\s*$")


@dataclass
class Result:
    crossing: Crossing
    bench: Bench
    log: Path
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    problem: str = ""


# Parsing signoff's output

def summary_figures(text, bench, corner):
    """Figures of the line 'BENCH CORNER: a=1, b=2' (or 'BENCH CORNER mismatch: ...'), None without one."""
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} {re.escape(corner)}( mismatch)?: (.*)$", line)
        if not match:
            continue
        items = [SUMMARY_ITEM.match(item.strip()) for item in match.group(2).split(", ")]
        if all(items):
            return {item.group(1): item.group(2) for item in items}
        return None
    return None


def log_figures(text):
    """Every 'name = number' line of a bench's own output, the last value kept."""
    return {match.group(1): match.group(2) for match in map(LOG_FIGURE.match, text.splitlines()) if match}


# A missed row reads "missed on the schematic:" or, on an extracted netlist, "missed:"
MISSED_ROW = re.compile(r"row \S+, missed[ :]")


def row_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith("row ")]


def judge_run(returncode, text, bench, corner, sample_text=None):
    """Figures and row lines of one run, or the reason it could not run."""
    rows = row_lines(text)
    if returncode not in (0, 1):
        return {}, rows, f"signoff sim exited with {returncode}"
    failed = [row for row in rows if "not measured" in row]
    if failed:
        return {}, rows, "a row was not measured"
    if returncode == 1 and not any(MISSED_ROW.match(row) for row in rows):
        return {}, rows, "signoff sim exited with 1 and no row was missed"
    figures = log_figures(sample_text) if sample_text is not None else summary_figures(text, bench, corner)
    if not figures:
        return {}, rows, "no figures printed"
    return figures, rows, ""


# Configuration

def bench_names(config=CONFIG):
    with open(config, "rb") as stream:
        return {bench["name"] for bench in tomllib.load(stream).get("bench", [])}


def crossing_config(folder, crossings=CROSSINGS, config=CONFIG):
    """A configuration that adds the crossings to the project's own corners."""
    lines = [f'include = "{config.relative_to(ROOT)}"', f'name = "{CONFIG_NAME}"', ""]
    lines += [crossing.toml() for crossing in crossings]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CONFIG_NAME}.toml"
    path.write_text("\n".join(lines))
    return path


# Runs

def sample_log(out, bench, corner, sample):
    """Output of one sample's run: a command's log, or a deck's log and its post script's."""
    folder = out / "spec" / bench / f"{corner}_sample_{sample}"
    logs = [folder / name for name in ("command.log", "run.log", "post.log") if (folder / name).exists()]
    return "\n".join(log.read_text() for log in logs) if logs else ""


def run_one(config, crossing, bench, defined):
    out = FOLDER / crossing.name / bench.name
    log = FOLDER / crossing.name / f"{bench.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    result = Result(crossing, bench, log)
    if bench.name not in defined:
        log.write_text(f"{bench.name} is not a bench of {CONFIG.relative_to(ROOT)}\n")
        result.problem = "no such bench"
        return result

    # Run signoff sim on one core
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench.name, "--corner", crossing.name,
               "--out", str(out.relative_to(ROOT)), "-j", "1", *bench.options]
    print(f"crossings: {crossing.name} {bench.name}: {' '.join(command)}", flush=True)
    started = time.monotonic()
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = process.stdout + process.stderr
    log.write_text(text)

    sample_text = sample_log(out, bench.name, crossing.name, bench.sample) if bench.sample else None
    result.figures, result.rows, result.problem = judge_run(process.returncode, text, bench.name, crossing.name,
                                                            sample_text)
    state = f"could not run ({result.problem})" if result.problem else "ran"
    print(f"crossings: {crossing.name} {bench.name} {state} in {time.monotonic() - started:.0f} s", flush=True)
    return result


# Table

def figure_text(result):
    names = result.bench.shown or tuple(result.figures)
    text = ", ".join(f"{name} = {result.figures[name]}" if name in result.figures else f"{name} not printed"
                     for name in names)
    if result.bench.sample:
        text = f"sample {result.bench.sample}: {text}"
    return text


def cell(text):
    return text.replace("|", "\\|")


def table(results):
    lines = ["| Crossing | Bench | Figures | signoff rows |", "|---|---|---|---|"]
    for result in results:
        where = f"{result.crossing.name} ({result.crossing.describe()})"
        if result.problem:
            figures = f"could not run: {result.problem}, see {result.log.relative_to(ROOT)}"
        else:
            figures = figure_text(result)
        rows = "<br>".join(result.rows) or "no row"
        lines.append(f"| {cell(where)} | {result.bench.name} | {cell(figures)} | {cell(rows)} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Shortest bench of each block at the corner crossings")
    parser.add_argument("--crossing", nargs="+", choices=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--bench", nargs="+", choices=[bench.name for bench in BENCHES])
    arguments = parser.parse_args()
    crossings = [crossing for crossing in CROSSINGS if not arguments.crossing or crossing.name in arguments.crossing]
    benches = [bench for bench in BENCHES if not arguments.bench or bench.name in arguments.bench]

    # Write the configuration and run every pair, two at a time
    started = time.monotonic()
    config = crossing_config(FOLDER)
    defined = bench_names()
    pairs = [(crossing, bench) for crossing in crossings for bench in benches]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda pair: run_one(config, *pair, defined), pairs))

    # Write the table
    text = table(results)
    (FOLDER / "crossings.md").write_text(text)
    broken = [result for result in results if result.problem]
    print("\n" + text)
    print(f"crossings: {len(results)} runs, {len(broken)} could not run, "
          f"{(time.monotonic() - started) / 60:.1f} min, table in {(FOLDER / 'crossings.md').relative_to(ROOT)}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
