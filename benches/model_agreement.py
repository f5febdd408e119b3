#!/usr/bin/env python3
"""Model against the transistor converter"""
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import dac_transitions  # noqa: E402
from converter_cases import Case, simulate  # noqa: E402
from converter_run import signoff_inputs  # noqa: E402
from dc_levels_post import conversions  # noqa: E402
from model_blocks import block_parameters  # noqa: E402
from model.converter import Parameters, convert  # noqa: E402

LEVELS = 16
LEVEL_CASE = Case("dc_levels_fast", "", "levels", (), "")

# Bisection of a model transition down to 1 uV
TRANSITION_STEPS = 40
CALIBRATION_PASSES = 3


def model_codes(samples, parameters):
    return convert(np.asarray(samples, dtype=float), parameters, noise=False).codes


def model_transition(parameters, code, span):
    """Differential input (V) at which the noiseless model leaves code for code + 1."""
    low, high = -span, span
    if model_codes([low], parameters)[0] > code or model_codes([high], parameters)[0] <= code:
        raise ValueError(f"model transition of code {code} outside +-{span:.3f} V")
    for _ in range(TRANSITION_STEPS):
        middle = 0.5 * (low + high)
        if model_codes([middle], parameters)[0] > code:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def calibrated(parameters, full_scale, offset, codes=dac_transitions.CODES, passes=CALIBRATION_PASSES):
    """Model whose full scale and offset equal those of the null measurement.

    The weights keep their ratios and are scaled together, and the offset is
    added at sampling. Both move the transitions a little through the
    comparator's offset against common mode, so a few passes are made.
    """
    for _ in range(passes):
        span = parameters.full_scale
        transitions = {code: model_transition(parameters, code, span) for code in codes}
        model_full_scale, model_offset = dac_transitions.implied(transitions, codes)
        scale = full_scale / model_full_scale
        parameters = dataclasses.replace(parameters, weights_p=parameters.weights_p * scale,
                                         weights_n=parameters.weights_n * scale,
                                         input_offset=parameters.input_offset + model_offset - offset)
    return parameters


def code_differences(model, transistor):
    model = np.asarray(model, dtype=int)
    transistor = np.asarray(transistor, dtype=int)
    if model.shape != transistor.shape or model.size == 0:
        raise ValueError(f"{model.size} model codes against {transistor.size} transistor codes")
    return np.abs(model - transistor)


def transistor_levels(header, netlist, folder, threshold):
    """Levels and codes of the 16-level fast-mode run."""
    folder.mkdir(parents=True, exist_ok=True)
    pairs = conversions(simulate(LEVEL_CASE, folder, header, netlist), threshold)
    if len(pairs) < LEVELS:
        raise RuntimeError(f"the 16-level run gave {len(pairs)} words")
    return pairs[:LEVELS]


def null_measurement(header, netlist, folder):
    """Full scale (Vpp) and offset (V) from the array transitions."""
    folder.mkdir(parents=True, exist_ok=True)
    records = dac_transitions.search(header, netlist, folder)
    transitions = {}
    for code, record in records.items():
        low, high = dac_transitions.bracket_from_record(record)
        transitions[code] = 0.5 * (low + high)
    return dac_transitions.implied(transitions)


def reported_null_measurement(header, netlist, folder):
    full_scale, offset = null_measurement(header, netlist, folder)
    print(f"model_agreement: null measurement {full_scale:.5f} Vpp, {offset * 1e3:.4f} mV",
          file=sys.stderr, flush=True)
    return full_scale, offset


def main():
    header, netlist, folder, threshold = signoff_inputs("model_agreement")

    # Run the converter, the null measurement and the block runs at once
    with ThreadPoolExecutor(max_workers=3) as pool:
        levels_run = pool.submit(transistor_levels, header, netlist, folder / "dc_levels", threshold)
        null_run = pool.submit(reported_null_measurement, header, netlist, folder / "null")
        blocks_run = pool.submit(block_parameters, header, netlist, folder, "model_agreement")
    try:
        full_scale, offset = null_run.result()
        parameters = Parameters(**blocks_run.result())
        pairs = levels_run.result()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    # Convert the same levels in the model
    try:
        model = calibrated(parameters, full_scale, offset)
        levels = [level for level, _ in pairs]
        transistor = [code for _, code in pairs]
        codes = model_codes(levels, model)
        differences = code_differences(codes, transistor)
    except ValueError as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1
    for level, ours, theirs in zip(levels, codes, transistor):
        print(f"model_agreement: {level:+.5f} V -> transistors {theirs}, model {ours}", file=sys.stderr)

    print(f"mean_abs_code_difference_lsb = {differences.mean():.4f}")
    print(f"max_code_difference_lsb = {differences.max():d}")
    print(f"null_full_scale_vpp = {full_scale:.6f}")
    print(f"null_offset_mv = {offset * 1e3:.4f}")
    print(f"weight_full_scale_vpp = {parameters.full_scale:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
