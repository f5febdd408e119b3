#!/usr/bin/env python3
"""Block runs for the converter model"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from comparator_offset import cm_label, offsets_found, search  # noqa: E402
from converter_run import BLOCK_RUN_NICENESS, run_ngspice  # noqa: E402
from model.waveforms import figures  # noqa: E402

WEIGHT_DECK = ROOT / "benches" / "msb_dnl.sp"
NOISE_DECK = ROOT / "benches" / "comparator_noise.sp"
BITS = 9

# Common modes that a conversion passes through, from the sampled 0.45 V to
# the last decisions
MODEL_CMS = (0.45, 0.23, 0.12, 0.05, 0.015)

# Fewest common modes with an offset that still span the conversion
LEAST_CMS = 4

# The .noise deck's worst figure covers its common modes from 50 mV up, so
# only those are run, each as its own copy of the deck
NOISE_LOOP = re.compile(r"^(\s*foreach mv )(.+)$", flags=re.MULTILINE)
NOISE_LOWEST_MV = 50


def standalone(source, header, netlist, root=ROOT):
    """A sign-off deck with the run's models and cells included after its title."""
    lines = Path(source).read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError(f"{source}: no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run_deck(name, source, header, netlist, folder):
    """Run one block deck in its own folder and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(standalone(source, header, netlist))
    run_ngspice(deck_path, name, niceness=BLOCK_RUN_NICENESS)
    return figures(deck_path.with_suffix(".log").read_text())


def array_figures(found, bits=BITS):
    """Differential weights of both sides, the mean sampled capacitance (F) and the input feedthrough.

    A P capacitor also moves the N plate a little through the comparator input,
    so the differential step of each weight is its own plate's response less
    the other plate's.
    """
    names = [f"{kind}_{side}{index}" for kind in ("weight", "coupling") for side in "pn"
             for index in range(1, bits + 1)]
    missing = [name for name in names + ["sampled_p_ff", "sampled_n_ff", "input_feedthrough"] if name not in found]
    if missing:
        raise ValueError(f"weight run printed no {', '.join(missing[:4])}")
    weights = {}
    for side in "pn":
        own = np.array([found[f"weight_{side}{index}"] for index in range(1, bits + 1)])
        other = np.array([found[f"coupling_{side}{index}"] for index in range(1, bits + 1)])
        weights[side] = own - other
        if np.any(weights[side] <= 0) or np.any(np.diff(weights[side]) >= 0):
            raise ValueError(f"side {side}: weights {weights[side]} do not fall with the bit")
    sampled = 0.5 * (found["sampled_p_ff"] + found["sampled_n_ff"]) * 1e-15
    return weights["p"], weights["n"], sampled, found["input_feedthrough"]


def offsets_from_search(records, failures, cms=MODEL_CMS, least=LEAST_CMS):
    """Common modes and offsets (V) of the search, and the common modes left out."""
    found, _, left_out = offsets_found(records, failures, cms)
    if len(found) < least:
        raise ValueError(f"offsets at {len(found)} of {len(cms)} common modes: {left_out}")
    ordered = sorted(found)
    return np.array(ordered), np.array([found[cm] for cm in ordered]), left_out


def weight_run(header, netlist, folder, label):
    """Differential weights, sampled capacitance and feedthrough from the weight deck."""
    found = run_deck("weights", WEIGHT_DECK, header, netlist, folder / "weights")
    weights_p, weights_n, sampled, feedthrough = array_figures(found)
    print(f"{label}: weights and sampled capacitance read, {sampled * 1e15:.1f} fF", file=sys.stderr, flush=True)
    return weights_p, weights_n, sampled, feedthrough


def noise_sources(folder, source=NOISE_DECK, lowest_mv=NOISE_LOWEST_MV):
    """Copies of the .noise deck, one for each common mode of its worst figure, written into folder."""
    text = Path(source).read_text()
    loops = NOISE_LOOP.findall(text)
    if len(loops) != 1:
        raise ValueError(f"{Path(source).name}: expected one 'foreach mv' loop, found {len(loops)}")
    sources = {}
    for mv in (int(value) for value in loops[0][1].split()):
        if mv < lowest_mv:
            continue
        cm_folder = folder / cm_label(mv / 1000)
        cm_folder.mkdir(parents=True, exist_ok=True)
        path = cm_folder / "noise_source.sp"
        path.write_text(NOISE_LOOP.sub(lambda match: f"{match.group(1)}{mv}", text))
        sources[mv] = path
    if not sources:
        raise ValueError(f"{Path(source).name}: no common mode from {lowest_mv} mV up")
    return sources


def noise_run(header, netlist, folder, label):
    """Worst input-referred comparator noise (V rms), each common mode its own .noise run."""
    noise_folder = folder / "noise"
    sources = noise_sources(noise_folder)

    # Run every common mode at once
    with ThreadPoolExecutor(max_workers=len(sources)) as pool:
        runs = [pool.submit(run_deck, "noise", path, header, netlist, path.parent) for path in sources.values()]
    results = [run.result() for run in runs]
    if any("input_noise_mv" not in result for result in results):
        raise ValueError("noise run printed no input_noise_mv")
    noise = max(result["input_noise_mv"] for result in results) * 1e-3
    print(f"{label}: comparator noise {noise * 1e3:.3f} mV rms", file=sys.stderr, flush=True)
    return noise


def offset_run(header, netlist, folder, label):
    """Common modes and offsets (V) of the staged search."""
    offset_folder = folder / "offset"
    offset_folder.mkdir(parents=True, exist_ok=True)
    records, failures = search(header, netlist, offset_folder, MODEL_CMS)
    cms, offsets, left_out = offsets_from_search(records, failures)
    for cm, reason in left_out.items():
        print(f"{label}: no offset at {cm * 1e3:.0f} mV, interpolated from its neighbours: {reason}")
    return cms, offsets


def block_parameters(header, netlist, folder, label):
    """Array, comparator offset and noise of this corner and sample, from their block runs.

    The weight deck, the .noise deck and the offset search run at once. Once
    all three have ended, the first failure in that order is raised.
    """

    # Run the weight deck, the .noise deck and the offset search at once
    with ThreadPoolExecutor(max_workers=3) as pool:
        started = [pool.submit(run, header, netlist, folder, label) for run in (weight_run, noise_run, offset_run)]
    (weights_p, weights_n, sampled, feedthrough), noise, (cms, offsets) = [run.result() for run in started]

    return {
        "weights_p": weights_p,
        "weights_n": weights_n,
        "sampled_capacitance": sampled,
        "input_feedthrough": feedthrough,
        "comparator_noise": noise,
        "offset_common_modes": cms,
        "offsets": offsets,
        "vref": corner_value("SIGNOFF_VREF"),
        "temperature": corner_value("SIGNOFF_TEMP"),
    }


def corner_value(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise ValueError(f"{name} is not set to a number, so run this bench through signoff")
