#!/usr/bin/env python3
"""Comparator offset margin over mismatch"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.waveforms import figures  # noqa: E402

CONFIG = ROOT / "signoff" / "telemetry_sar.toml"
FOLDER = ROOT / "build" / "offset_margin"
SCHEMATIC = ROOT / "spice" / "sar_comparator.spice"

SAMPLES = 30
OFFSET_CORNERS = ("ff_hot", "ss_cold")
DELAY_CORNER = "ss_cold"

# Devices that keep their mismatch in each partial run, by instance name
GROUPS = {
    "pair": r"XMI[PN]\w*",
    "latch": r"XM(L|S[PN]|D)\w*",
}

MOS_LINE = re.compile(r"^(X\S+)(\s.*\bsg13_lv_[np]mos\b[^$]*?)(\s*\$.*)?$", flags=re.IGNORECASE)
CM_FIGURE = re.compile(r"offset_cm_(m?)(\d+)mv_mv")


def keep_mismatch(text, pattern):
    """The comparator netlist with mm_ok=0 on every MOS whose name does not match."""
    keep = re.compile(pattern, flags=re.IGNORECASE)
    lines, kept, cleared = [], 0, 0
    for line in text.splitlines():
        match = MOS_LINE.match(line)
        if match and not keep.fullmatch(match.group(1)):
            line = f"{match.group(1)}{match.group(2)} mm_ok=0{match.group(3) or ''}"
            cleared += 1
        elif match:
            kept += 1
        lines.append(line)
    if kept == 0 or cleared == 0:
        raise ValueError(f"pattern {pattern} keeps {kept} and clears {cleared} devices, both must be non-zero")
    return "\n".join(lines) + "\n"


def variant_config(folder, name, schematic):
    """A configuration that includes the project's own, with the comparator netlist replaced."""
    path = folder / f"{name}.toml"
    path.write_text(f'include = "{CONFIG.relative_to(ROOT)}"\nname = "offset_margin_{name}"\n\n'
                    f'[[cell]]\nname = "sar_comparator"\nschematic = "{schematic.relative_to(ROOT)}"\n')
    return path


def run_sim(config, bench, corner, out, samples=None, jobs=2):
    """One bench at one corner on the schematic, in its own folder."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--out", str(out),
               "--schematic", "-j", str(jobs)]
    if samples:
        command += ["--samples", str(samples)]
    print(f"offset_margin: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    # A missed row also exits with 1, so only a crash or a bad configuration stops here
    if result.returncode not in (0, 1):
        raise RuntimeError(f"signoff sim exited with {result.returncode}, see {out.parent / (out.name + '.log')}")


def sample_figures(out, bench, corner, samples):
    """Figures printed by every sample of a command bench."""
    found = {}
    for sample in range(1, samples + 1):
        log = out / "spec" / bench / f"{corner}_sample_{sample}" / "command.log"
        if not log.exists():
            raise RuntimeError(f"no {log}")
        found[sample] = figures(log.read_text())
        if "offset_change_mv" not in found[sample]:
            raise RuntimeError(f"{log}: no offset_change_mv")
    return found


def offsets_by_cm(sample):
    """Offset (mV) at each common mode (mV) that a sample printed, highest common mode first."""
    pairs = []
    for name, value in sample.items():
        match = CM_FIGURE.fullmatch(name)
        if match:
            cm = int(match.group(2)) * (-1 if match.group(1) else 1)
            pairs.append((cm, value))
    return sorted(pairs, reverse=True)


def summary(found):
    """Rms and worst offset change over the samples, with the worst sample's number."""
    if not found:
        raise ValueError("no samples")
    changes = {sample: values["offset_change_mv"] for sample, values in found.items()}
    worst = max(changes, key=changes.get)
    rms = float(np.sqrt(np.mean(np.square(list(changes.values())))))
    return rms, worst, changes[worst]


def report(name, corner, found):
    rms, worst, change = summary(found)
    cms = ", ".join(f"{cm} mV: {value:+.3f}" for cm, value in offsets_by_cm(found[worst]))
    print(f"offset_margin: {name}: {len(found)} samples at {corner}, rms offset change {rms:.3f} mV, "
          f"worst {change:.3f} mV (sample {worst}; offsets {cms})", flush=True)
    return rms


def main():
    parser = argparse.ArgumentParser(description="Comparator offset margin over mismatch, outside CI")
    parser.add_argument("--terms", action="store_true", help="also run with mismatch on the pair alone and the latch alone")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=PATTERN",
                        help="with --terms, a group of its own in place of the pair and latch")
    parser.add_argument("--no-design", action="store_true", help="with --terms, leave out the whole comparator")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corners", default=",".join(OFFSET_CORNERS), help="offset corners, with commas between them")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC, help="comparator netlist to judge")
    parser.add_argument("--out", type=Path, default=FOLDER, help="run folder, one for each worker")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    arguments = parser.parse_args()
    groups = dict(group.split("=", 1) for group in arguments.group) or GROUPS
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    schematic = arguments.schematic.resolve()
    corners = [corner for corner in arguments.corners.split(",") if corner]

    # Whole comparator, then each group alone
    design = CONFIG if schematic == SCHEMATIC else variant_config(folder, "design", schematic)
    runs = [] if arguments.terms and arguments.no_design else [("design", design)]
    if arguments.terms:
        for group, pattern in groups.items():
            partial = folder / f"sar_comparator_{group}.spice"
            partial.write_text(keep_mismatch(schematic.read_text(), pattern))
            runs.append((group, variant_config(folder, group, partial)))

    try:
        for corner in corners:
            for name, config in runs:
                out = folder / f"{name}_{corner}"
                run_sim(config, "comparator_offset", corner, out, arguments.samples, arguments.jobs)
                report(name, corner, sample_figures(out, "comparator_offset", corner, arguments.samples))

        # Decision time at the slow corner
        out = folder / "delay"
        run_sim(design, "comparator_delay", DELAY_CORNER, out, jobs=1)
        delay = figures((out / "spec" / "comparator_delay" / DELAY_CORNER / "run.log").read_text())
        for name in ("decision_time_ns", "decision_time_cm_500mv_ns"):
            if name not in delay:
                raise RuntimeError(f"comparator_delay printed no {name}")
        print(f"offset_margin: decision time {delay['decision_time_ns']:.3f} ns at {DELAY_CORNER}, "
              f"{delay['decision_time_cm_500mv_ns']:.3f} ns at 0.5 V")
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"offset_margin: {error}")


if __name__ == "__main__":
    main()
