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
from model.converter import Parameters, convert, decision_times  # noqa: E402
from model.spectrum import coherent_cycles, spectrum_figures, tone_amplitude  # noqa: E402
from model.waveforms import crossings, read_waveforms  # noqa: E402

WORDS = 64
FRAME = 100e-9
SAMPLE_RATE = 1 / FRAME

# Tone 0.5 dB under the 1.757 Vpp that the 16 levels give at typical
FULL_SCALE = 1.757
LEVEL_DBFS = -0.5

# The plates are read after the switch has opened and before the first
# evaluation, as in sampler_sfdr. The switch opens about 0.6 ns after TRACK
# falls, where a 4.8 MHz tone moves by up to 15 mV, so the model converts the
# held plates and not the source level at the TRACK edge.
HOLD_DELAY = 3e-9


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
save track dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 level xa.topp xa.topn
run
let vdiff = v(level)
let plate_difference = v(xa.topp) - v(xa.topn)
let plate_mean = (v(xa.topp) + v(xa.topn)) / 2
set wr_singlescale
set wr_vecnames
wrdata sine.txt track dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdiff plate_difference plate_mean
.endc
.end
"""


def held_plates(waves, threshold, hold_delay=HOLD_DELAY):
    """Plates held after each sampling edge that gives a word, and the input's later changes.

    Each entry holds the plate difference and mean at the hold instant, and
    the change of the differential input from then to the integration of
    each of D9 to D0.
    """
    time = waves["time"]
    track_fall = crossings(time, waves["track"], threshold, rising=False)
    held = []
    for start in crossings(time, waves["dvalid"], threshold, rising=True):
        edges = track_fall[track_fall < start]
        if len(edges) == 0:
            continue
        instant = edges[-1] + hold_delay
        later = edges[-1] + decision_times()
        level = float(np.interp(instant, time, waves["vdiff"]))
        held.append((float(np.interp(instant, time, waves["plate_difference"])),
                     float(np.interp(instant, time, waves["plate_mean"])),
                     np.interp(later, time, waves["vdiff"]) - level))
    return held


def transistor_words(header, netlist, folder, threshold, amplitude, frequency):
    """Held plates and codes of the transistor converter."""
    folder.mkdir(parents=True, exist_ok=True)
    harness_path = folder / "converter_sine.inc"
    harness_path.write_text(harness(ROOT, COMMON_MODE))
    deck_path = folder / "converter_sine.sp"
    deck_path.write_text(deck(header, netlist, harness_path, amplitude, frequency))
    run_ngspice(deck_path, "converter_sine")
    waves = read_waveforms(folder / "sine.txt")
    pairs = conversions(waves, threshold)
    held = held_plates(waves, threshold)
    if len(pairs) < WORDS or len(held) != len(pairs):
        raise RuntimeError(f"{len(pairs)} words and {len(held)} held samples, {WORDS} expected")
    return [(difference, mean, changes, code)
            for (difference, mean, changes), (_, code) in zip(held[:WORDS], pairs[:WORDS])]


def main():
    header, netlist, folder, threshold = signoff_inputs("converter_sine")
    cycles, frequency = coherent_cycles(WORDS, SAMPLE_RATE)
    amplitude = tone_amplitude(FULL_SCALE, LEVEL_DBFS)

    try:
        words = transistor_words(header, netlist, folder / "converter", threshold, amplitude, frequency)
        print("converter_sine: transistor run done", file=sys.stderr, flush=True)
        levels = np.array([difference for difference, _, _, _ in words])
        common_mode = float(np.mean([mean for _, mean, _, _ in words]))
        changes = np.array([change for _, _, change, _ in words])
        transistor = np.array([code for _, _, _, code in words])
        parameters = Parameters(**block_parameters(header, netlist, folder, "converter_sine"),
                                input_common_mode=common_mode)
        model = convert(levels, parameters, noise=False, input_changes=changes).codes
        held_only = convert(levels, parameters, noise=False).codes
        transistor_figures = spectrum_figures(transistor, cycles)
        model_figures = spectrum_figures(model, cycles)
        held_figures = spectrum_figures(held_only, cycles)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"converter_sine: {error}", file=sys.stderr)
        return 1

    np.savetxt(folder / "sine_codes.txt", np.column_stack([levels, transistor, model]),
               fmt=["%.6f", "%d", "%d"], header="held plate difference (V), transistor code, model code")
    print(f"converter_sine: {cycles} cycles of {frequency / 1e6:.4f} MHz in {WORDS} words", file=sys.stderr)
    print(f"transistor_sndr_db = {transistor_figures['sndr_db']:.3f}")
    print(f"transistor_sfdr_db = {transistor_figures['sfdr_db']:.3f}")
    print(f"model_sndr_db = {model_figures['sndr_db']:.3f}")
    print(f"model_sfdr_db = {model_figures['sfdr_db']:.3f}")
    print(f"model_advantage_db = {model_figures['sndr_db'] - transistor_figures['sndr_db']:.3f}")
    print(f"model_without_feedthrough_sndr_db = {held_figures['sndr_db']:.3f}")
    print(f"input_feedthrough = {parameters.input_feedthrough:.4g}")
    print(f"held_common_mode_v = {common_mode:.4f}")
    print(f"largest_code_difference = {int(np.max(np.abs(model - transistor)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
