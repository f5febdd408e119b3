#!/usr/bin/env python3
"""Model SNDR near Nyquist"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from converter_run import command_environment  # noqa: E402
from model_blocks import block_parameters  # noqa: E402
from model.converter import SWITCH_OPENS_AFTER_TRACK, Parameters, convert, decision_times  # noqa: E402
from model.spectrum import RECORD, SAMPLE_RATE, coherent_cycles, spectrum_figures, tone, tone_amplitude  # noqa: E402

LEVEL_DBFS = -0.5
TONE_PHASE = 0.3

# The model's own noise draws, fixed for every run and apart from the
# simulator's mismatch seed
NOISE_SEED = 7


def tone_record(parameters, seed=NOISE_SEED, level_dbfs=LEVEL_DBFS, count=RECORD):
    """Codes of a coherent near-Nyquist tone at a level below the model's full scale.

    The tone keeps moving while a sample is converted, and the open switches
    pass a little of that change to the plates at every decision.
    """
    cycles, frequency = coherent_cycles(count)
    amplitude = tone_amplitude(parameters.full_scale, level_dbfs)
    samples = tone(amplitude, cycles, count, TONE_PHASE)
    later_by = decision_times(after=SWITCH_OPENS_AFTER_TRACK)
    instants = np.arange(count)[:, None] / SAMPLE_RATE + later_by[None, :]
    later = amplitude * np.sin(2 * np.pi * frequency * instants + TONE_PHASE)
    changes = later - samples[:, None]
    return convert(samples, parameters, noise=True, seed=seed, input_changes=changes), cycles, frequency


def main():
    header, netlist, folder = command_environment("model_sndr")

    try:
        parameters = Parameters(**block_parameters(header, netlist, folder, "model_sndr"))
        conversion, cycles, frequency = tone_record(parameters)
        found = spectrum_figures(conversion.codes, cycles)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1

    # Keep the codes for the datasheet's spectrum
    np.savetxt(folder / "model_codes.txt", conversion.codes, fmt="%d",
               header=f"model codes, {cycles} cycles in {RECORD} samples at 10 MS/s")

    offsets = parameters.offsets
    print(f"model_sndr: tone at {frequency / 1e6:.4f} MHz, {cycles} cycles, seed {os.environ.get('SIGNOFF_SEED', '')}",
          file=sys.stderr)
    print(f"sndr_db = {found['sndr_db']:.3f}")
    print(f"sfdr_db = {found['sfdr_db']:.3f}")
    print(f"enob = {found['enob']:.3f}")
    print(f"full_scale_vpp = {parameters.full_scale:.5f}")
    print(f"sampled_ff = {parameters.sampled_capacitance * 1e15:.2f}")
    print(f"comparator_noise_mv = {parameters.comparator_noise * 1e3:.4f}")
    print(f"offset_change_mv = {(offsets.max() - offsets.min()) * 1e3:.4f}")
    print(f"input_feedthrough = {parameters.input_feedthrough:.4g}")
    print(f"energy_pj = {conversion.energy.mean() * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
