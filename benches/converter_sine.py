#!/usr/bin/env python3
"""Converter and model on one near-Nyquist tone"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from converter_cases import COMMON_MODE, harness  # noqa: E402
from converter_run import COSIM, run_length, run_ngspice, signoff_inputs  # noqa: E402
from dc_levels_post import conversions  # noqa: E402
from model_blocks import block_parameters  # noqa: E402
from model.converter import Parameters, convert  # noqa: E402
from model.spectrum import coherent_cycles, spectrum_figures, tone_amplitude  # noqa: E402
from model.waveforms import read_waveforms  # noqa: E402

WORDS = 64
FRAME = 100e-9
SAMPLE_RATE = 1 / FRAME

# Tone 0.5 dB under the 1.757 Vpp that the 16 levels give at typical
FULL_SCALE = 1.757
LEVEL_DBFS = -0.5


def deck(header, netlist, harness_path, amplitude, frequency):
    stop = run_length(WORDS, FRAME)
    return f"""converter_sine
.include {header}
.include {netlist}
.include {harness_path}
.model sar_logic_model d_cosim(simulation="{COSIM}" delay=50p)

* fast mode
VMODE mode_source 0 {{vdd}}
RMODE mode_source mode 1k

* differential tone
VLEVEL level 0 SIN(0 {amplitude:.6f} {frequency:.6f})

.tran 20p {stop * 1e9:.2f}n

.control
set num_threads=1
save track dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 level
run
let vdiff = v(level)
set wr_singlescale
set wr_vecnames
wrdata sine.txt track dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdiff
.endc
.end
"""


def transistor_words(header, netlist, folder, threshold, amplitude, frequency):
    """Sampled levels and codes of the transistor converter."""
    folder.mkdir(parents=True, exist_ok=True)
    harness_path = folder / "converter_sine.inc"
    harness_path.write_text(harness(ROOT, COMMON_MODE))
    deck_path = folder / "converter_sine.sp"
    deck_path.write_text(deck(header, netlist, harness_path, amplitude, frequency))
    run_ngspice(deck_path, "converter_sine")
    pairs = conversions(read_waveforms(folder / "sine.txt"), threshold)
    if len(pairs) < WORDS:
        raise RuntimeError(f"{len(pairs)} words, {WORDS} expected")
    return pairs[:WORDS]


def main():
    header, netlist, folder, threshold = signoff_inputs("converter_sine")
    cycles, frequency = coherent_cycles(WORDS, SAMPLE_RATE)
    amplitude = tone_amplitude(FULL_SCALE, LEVEL_DBFS)

    try:
        pairs = transistor_words(header, netlist, folder / "converter", threshold, amplitude, frequency)
        print("converter_sine: transistor run done", file=sys.stderr, flush=True)
        parameters = Parameters(**block_parameters(header, netlist, folder, "converter_sine"))
        levels = np.array([level for level, _ in pairs])
        transistor = np.array([code for _, code in pairs])
        model = convert(levels, parameters, noise=False).codes
        transistor_figures = spectrum_figures(transistor, cycles)
        model_figures = spectrum_figures(model, cycles)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"converter_sine: {error}", file=sys.stderr)
        return 1

    np.savetxt(folder / "sine_codes.txt", np.column_stack([levels, transistor, model]),
               fmt=["%.6f", "%d", "%d"], header="sampled level (V), transistor code, model code")
    print(f"converter_sine: {cycles} cycles of {frequency / 1e6:.4f} MHz in {WORDS} words", file=sys.stderr)
    print(f"transistor_sndr_db = {transistor_figures['sndr_db']:.3f}")
    print(f"transistor_sfdr_db = {transistor_figures['sfdr_db']:.3f}")
    print(f"model_sndr_db = {model_figures['sndr_db']:.3f}")
    print(f"model_sfdr_db = {model_figures['sfdr_db']:.3f}")
    print(f"model_advantage_db = {model_figures['sndr_db'] - transistor_figures['sndr_db']:.3f}")
    print(f"largest_code_difference = {int(np.max(np.abs(model - transistor)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
