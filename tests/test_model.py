"""Converter model"""
import dataclasses
import math
import time

import numpy as np
import pytest

from model import array, converter, energy, linearity, spectrum

UNIT = 24.6e-15
VREF = 0.9
BINARY = [256, 128, 64, 32, 16, 8, 4, 2, 1]


def ideal_parameters(**changes):
    settings = dict(vref=VREF, temperature=27.0, offset_common_modes=(0.45,), offsets=(0.0,),
                    comparator_noise=0.0)
    settings.update(changes)
    return converter.parameters_from_array(array.design_array(), **settings)


def normal_fraction_above(threshold):
    return 0.5 * math.erfc(threshold / math.sqrt(2))


# switching energy

def test_monotonic_energy():
    found = energy.average_monotonic(10)
    print(f"monotonic switching, 10 bits: {found:.4f} C VREF^2, published 255.5")
    assert found == pytest.approx(255.5, abs=0.05)

    # closed form, sum over i = 1 .. n-1 of 2^(n-2-i)
    for bits in (10, 8):
        closed = sum(2.0 ** (bits - 2 - step) for step in range(1, bits))
        print(f"monotonic switching, {bits} bits: closed form {closed}")
        assert energy.average_monotonic(bits) == pytest.approx(closed, rel=1e-12)


def test_conventional_energy():
    found = energy.average_conventional(10)
    print(f"conventional switching, 10 bits: {found:.4f} C VREF^2, published 1363.3")
    assert found == pytest.approx(1363.3, abs=0.05)

    # closed form of conventional switching, sum over i = 1 .. n of 2^(n+1-2i) (2^i - 1)
    closed = sum(2.0 ** (8 + 1 - 2 * step) * (2 ** step - 1) for step in range(1, 9))
    print(f"conventional switching, 8 bits: closed form {closed}")
    assert energy.average_conventional(8) == pytest.approx(closed, rel=1e-12)

    saving = 1 - energy.average_monotonic(10) / found
    print(f"monotonic saving {100 * saving:.2f} %, published 81.26 %")
    assert saving == pytest.approx(0.8126, abs=5e-5)


def test_monotonic_energy_of_two_codes_by_hand():
    print("4-bit monotonic array, 8 C a side: codes 15 and 8 by hand")
    energies = energy.monotonic_energies(4)
    assert energies.shape == (16,)

    # Code 15 grounds 4 C, 2 C and C on P, dropping its top by 1/2, 1/4 and
    # 1/8 VREF while 4 C, 2 C and C (with the dummy) stay at VREF.
    assert energies[15] == pytest.approx(4 / 2 + 2 / 4 + 1 / 8)

    # Code 8 grounds 4 C on P, then 2 C and C on N, where 6 C and 5 C stay.
    assert energies[8] == pytest.approx(4 / 2 + 6 / 4 + 5 / 8)
    assert energies[0] == pytest.approx(energies[15])


@pytest.mark.parametrize("bits", [1, 2.5, 40])
def test_energy_of_a_bad_resolution_fails(bits):
    print(f"resolution {bits} is refused")
    with pytest.raises(ValueError):
        energy.average_monotonic(bits)


def test_energy_of_full_code_by_hand():
    print("code 1023 of the split array without parasitics, worked by hand")
    side = array.design_side(unit=UNIT, lsb_parasitic=0.0, top_parasitic=0.0, bridge_plate_fraction=0.0)
    parameters = converter.parameters_from_array(array.Array(side, side), vref=VREF)
    result = converter.convert([0.5 * parameters.full_scale - 0.5 * parameters.lsb], parameters,
                               noise=False, array=array.Array(side, side))
    assert result.codes[0] == 1023

    # Each MSB step of 2^m units drops the top by 2^m/32 VREF while 2^m units
    # (the bridge branch counting as one) stay at VREF.
    msb = sum(2 ** m * 2 ** m / 32 for m in range(4, -1, -1))

    # An LSB step of k units moves the LSB node by k 481/8192 VREF (Cu = 1,
    # bridge 16/15, top 481/15), and only the k remaining LSB units stay at VREF.
    lsb = sum(k * k * 481 / 8192 for k in (8, 4, 2, 1))

    expected = (msb + lsb) * UNIT * VREF ** 2
    print(f"energy {result.energy[0] * 1e15:.3f} fJ, by hand {expected * 1e15:.3f} fJ")
    assert result.energy[0] == pytest.approx(expected, rel=1e-9)


# bit weights

def test_binary_weights():
    print("the design's nine weights stand as 256 .. 1 on both sides")
    design = array.design_array()
    for side in (design.positive, design.negative):
        weights = side.weights()
        ratios = weights / weights[-1]
        print("ratios " + " ".join(f"{ratio:.6f}" for ratio in ratios))
        assert ratios == pytest.approx(BINARY, rel=1e-9), "bit weights are not binary"


def test_split_weights_by_hand():
    print("split weights against the bridge network worked by hand")
    lsb_parasitic = 4e-15
    top_parasitic = 24e-15
    bridge = (16 * UNIT + lsb_parasitic) / 15
    bridge_plate = 0.05 * bridge

    # Nodes: LSB node with L8 .. L1, the dummy and CpL; MSB node with the
    # MSB section, the top-plate parasitic and the bridge's bottom plate.
    lsb_node = 16 * UNIT + lsb_parasitic
    msb_node = 31 * UNIT + top_parasitic + bridge_plate

    # The floating LSB node puts the bridge in series with it, and an LSB
    # step reaches the MSB node through the divider Cb / (Cb + C_LSB) = 1/16.
    effective = msb_node + bridge * lsb_node / (bridge + lsb_node)
    divider = bridge / (bridge + lsb_node)
    assert divider == pytest.approx(1 / 16, rel=1e-12)
    units = {"M16": 16, "M8": 8, "M4": 4, "M2": 2, "M1": 1}
    hand = {group: count * UNIT / effective for group, count in units.items()}
    hand.update({group: count * UNIT * divider / effective
                 for group, count in {"L8": 8, "L4": 4, "L2": 2, "L1": 1}.items()})

    side = array.design_side()
    for group, weight in zip(array.GROUPS, side.weights()):
        print(f"{group}: model {weight:.9f}, by hand {hand[group]:.9f}")
        assert weight == pytest.approx(hand[group], rel=1e-9), f"{group} weight differs from the hand computation"

    # full scale 1.8 V times 32 Cu over the effective capacitance
    parameters = converter.parameters_from_array(array.design_array())
    assert parameters.full_scale == pytest.approx(2 * VREF * 32 * UNIT / effective, rel=1e-9)
    assert side.sampled_capacitance() == pytest.approx(msb_node + bridge, rel=1e-12)


def test_lsb_node_parasitic_bends_the_bridge():
    print("a bridge sized without CpL gives the LSB units 1/(16 + 15 CpL / 16 Cu) of an MSB unit")
    lsb_parasitic = 4e-15
    units = {group: np.full(count, UNIT) for group, count in array.UNITS.items()}
    side = array.Side(units, 16 * UNIT / 15, 0.0, lsb_parasitic, 0.0)
    weights = side.weights()
    per_unit = weights[array.GROUPS.index("L1")] / weights[array.GROUPS.index("M1")]
    expected = 1 / (16 + 15 * lsb_parasitic / (16 * UNIT))
    print(f"LSB unit {1 / per_unit:.4f} to one MSB unit")
    assert per_unit == pytest.approx(expected, rel=1e-9)


def test_mismatch_draws_are_seeded():
    print("one seed gives one draw, another seed another")
    first = array.drawn_array(np.random.default_rng(5)).positive.weights()
    again = array.drawn_array(np.random.default_rng(5)).positive.weights()
    other = array.drawn_array(np.random.default_rng(6)).positive.weights()
    assert np.array_equal(first, again)
    assert not np.allclose(first, other, rtol=1e-6, atol=0)


# MSB-transition DNL

def test_msb_transition_dnl_in_both_orders():
    print("half an LSB more on one side's MSB widens code 512 or code 511")
    binary = np.array(BINARY) / 512
    heavy = binary.copy()
    heavy[0] += 0.5 / 512
    lsb = (heavy.sum() + binary.sum()) / 1022
    wide = (heavy[0] - binary[1:].sum()) / lsb - 1
    narrow = (binary[0] - binary[1:].sum()) / lsb - 1
    assert linearity.msb_transition_dnl(heavy, binary) == pytest.approx((wide, narrow), abs=1e-12)
    assert linearity.msb_transition_dnl(binary, heavy) == pytest.approx((narrow, wide), abs=1e-12)
    assert wide == pytest.approx(0.4993, abs=1e-4)


def test_msb_dnl_monte_carlo_against_analytic():
    sigma = 0.01
    draws = 2000

    # The MSB weight is A/T with A the 16 M16 units and T the 31 MSB units
    # and the bridge branch, about one more unit. To first order
    # dw = (sum16(e) - sum15(e) - bridge)/64, of variance 32 sigma^2/4096.
    # The N rest is the nearly fixed sum of the N weights less w_MSB,N, so
    # the DNL is 512 (dw_P + dw_N), of sigma 512 sigma sqrt(64)/64 = 512 sigma/8.
    analytic = 512 * sigma / 8
    print(f"{draws} draws at 1 % unit sigma and 5 % bridge parasitic, analytic {analytic:.3f} LSB")
    values = linearity.msb_dnl_monte_carlo(draws, sigma, seed=1, bridge_plate_fraction=0.05)
    found = values.std(ddof=1)
    print(f"Monte Carlo sigma {found:.4f} LSB, mean {values.mean():+.4f} LSB")
    assert found == pytest.approx(analytic, rel=0.10)
    assert abs(values.mean()) < 3 * analytic / math.sqrt(draws)


def test_code_density_matches_msb_dnl():
    print("ramp through the model reads the MSB-transition DNL of its weights")
    parameters = ideal_parameters()
    weights_p = parameters.weights_p.copy()
    weights_n = parameters.weights_n.copy()
    weights_p[0] *= 1 + 0.4 / 256
    weights_n[0] *= 1 - 0.25 / 256
    changed = converter.Parameters(weights_p, weights_n, VREF, parameters.sampled_capacitance, 27.0,
                                   (0.45,), (0.0,), 0.0)
    codes = converter.convert(linearity.ramp(changed.full_scale, per_code=64), changed, noise=False).codes
    found = linearity.code_density(codes)
    upper, lower = linearity.msb_transition_dnl(weights_p, weights_n)
    print(f"code 512: {found.dnl[511]:+.3f} against {upper:+.3f}, code 511: {found.dnl[510]:+.3f} against {lower:+.3f}")
    assert found.dnl[511] == pytest.approx(upper, abs=0.03)
    assert found.dnl[510] == pytest.approx(lower, abs=0.03)


# conversion

def test_ideal_converter_codes():
    print("an ideal converter gives floor(vd / LSB) + 512 and saturates outside")
    parameters = ideal_parameters()
    step = parameters.lsb
    inputs = np.random.default_rng(2).uniform(-0.5, 0.5, 4096) * parameters.full_scale
    fraction = inputs / step - np.floor(inputs / step)
    inputs = inputs[(fraction > 1e-6) & (fraction < 1 - 1e-6)]
    codes = converter.convert(inputs, parameters, noise=False).codes
    assert np.array_equal(codes, np.floor(inputs / step).astype(int) + 512)

    outside = converter.convert([-0.6 * parameters.full_scale, 0.6 * parameters.full_scale],
                                parameters, noise=False).codes
    assert outside.tolist() == [0, 1023]


def test_codes_rise_with_input():
    print("a higher VINP - VINN gives a higher code")
    parameters = ideal_parameters()
    codes = converter.convert(np.linspace(-0.95, 0.95, 2001), parameters, noise=False).codes
    assert np.all(np.diff(codes) >= 0)
    assert codes[0] == 0 and codes[-1] == 1023


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_offset_shifts_transitions(offset):
    print(f"a comparator offset of {offset * 1e3:+.0f} mV moves every transition by {offset * 1e3:+.0f} mV")
    parameters = ideal_parameters(offsets=(offset,))
    step = parameters.lsb
    below = converter.convert([offset - 0.2 * step], parameters, noise=False).codes[0]
    above = converter.convert([offset + 0.2 * step], parameters, noise=False).codes[0]
    assert (below, above) == (511, 512)

    inputs = np.linspace(-0.8, 0.8, 1001) + 0.37 * step
    codes = converter.convert(inputs, parameters, noise=False).codes
    assert np.array_equal(codes, np.clip(np.floor((inputs - offset) / step) + 512, 0, 1023))


def test_input_offset_adds_to_the_sample():
    print("an input offset of +3 mV moves the MSB transition to -3 mV")
    parameters = ideal_parameters(input_offset=3e-3)
    step = parameters.lsb
    codes = converter.convert([-3e-3 - 0.2 * step, -3e-3 + 0.2 * step], parameters, noise=False).codes
    assert codes.tolist() == [511, 512]


@pytest.mark.parametrize("change", [+2.0, -2.0])
def test_input_feedthrough_moves_later_decisions(change):
    print(f"an input change of {change:+.0f} V after sampling, passed at 1e-3, moves the MSB transition")
    parameters = dataclasses.replace(ideal_parameters(), input_feedthrough=1e-3)
    step = parameters.lsb
    shift = -1e-3 * change
    samples = [shift - 0.2 * step, shift + 0.2 * step]
    changes = np.full((2, converter.BITS), change)
    codes = converter.convert(samples, parameters, noise=False, input_changes=changes).codes
    assert codes.tolist() == [511, 512]
    plain = converter.convert(samples, parameters, noise=False).codes
    assert plain.tolist() != [511, 512]
    with pytest.raises(ValueError):
        converter.convert(samples, parameters, noise=False, input_changes=changes[:, :9])


def test_offset_follows_common_mode():
    print("the offset is interpolated in common mode and held flat outside the table")
    parameters = ideal_parameters(offset_common_modes=(0.45, 0.05), offsets=(-5e-3, 5e-3))
    found = converter.offset_at(parameters, np.array([-0.1, 0.05, 0.25, 0.45, 0.6]))
    assert found == pytest.approx([5e-3, 5e-3, 0.0, -5e-3, -5e-3], abs=1e-12)

    # D9 sees the sampled common mode, so its threshold moves with it
    for common_mode, threshold in ((0.45, -5e-3), (0.05, 5e-3), (0.25, 0.0)):
        moved = ideal_parameters(offset_common_modes=(0.45, 0.05), offsets=(-5e-3, 5e-3),
                                 input_common_mode=common_mode)
        codes = converter.convert([threshold - 0.1e-3, threshold + 0.1e-3], moved, noise=False).codes
        print(f"input common mode {common_mode} V: MSB flips at {threshold * 1e3:+.0f} mV")
        assert (codes >> 9).tolist() == [0, 1]


def test_common_modes_follow_switching():
    print("decision common modes 450, 232, 123 .. 15 mV at mid-scale")
    parameters = ideal_parameters()
    result = converter.convert([0.1 * parameters.lsb], parameters, noise=False)
    alpha = 2 * parameters.weights_p[0]
    expected = [0.45 - 0.45 * alpha * (1 - 2.0 ** -step) for step in range(10)]
    print(" ".join(f"{value * 1e3:.1f}" for value in result.common_modes[0]))
    assert result.common_modes[0] == pytest.approx(expected, abs=1e-9)


def test_comparator_noise_size():
    sigma = 1e-3
    print(f"{sigma * 1e3:.0f} mV rms comparator noise one sigma above the MSB transition")
    parameters = ideal_parameters(comparator_noise=sigma)
    result = converter.convert(np.full(8192, sigma), parameters, noise=True, seed=3)
    total = math.hypot(sigma, math.sqrt(2) * converter.kt_c_noise(parameters))
    expected = normal_fraction_above(-sigma / total)
    found = np.mean(result.codes >= 512)
    print(f"P higher in {found:.4f} of the decisions, expected {expected:.4f}")
    assert found == pytest.approx(expected, abs=0.015)


def test_kt_c_noise_size():
    parameters = dataclasses.replace(ideal_parameters(temperature=85.0), sampled_capacitance=1e-15)
    sigma = math.sqrt(1.380649e-23 * 358.15 / 1e-15)
    print(f"kT/C of 1 fF at 85 C: {sigma * 1e3:.3f} mV rms on each side")
    positive, negative = converter.sample(np.zeros(20000), parameters, np.random.default_rng(4))
    assert np.std(positive - 0.45) == pytest.approx(sigma, rel=0.03)
    assert np.std(negative - 0.45) == pytest.approx(sigma, rel=0.03)
    assert np.std(positive - negative) == pytest.approx(math.sqrt(2) * sigma, rel=0.03)

    # Two LSB of differential noise spreads the codes about a code centre
    # by sqrt(4 + 1/12) LSB.
    step = parameters.lsb
    parameters = dataclasses.replace(parameters, sampled_capacitance=2 * 1.380649e-23 * 358.15 / (2 * step) ** 2)
    codes = converter.convert(np.full(8192, 0.5 * step), parameters, noise=True, seed=5).codes
    spread = np.std(codes)
    print(f"code spread {spread:.3f} LSB, expected {math.sqrt(4 + 1 / 12):.3f} LSB")
    assert spread == pytest.approx(math.sqrt(4 + 1 / 12), rel=0.05)


def test_noise_is_seeded():
    print("one seed gives the same codes, noise off gives none")
    parameters = ideal_parameters(comparator_noise=2e-3)
    inputs = np.linspace(-0.5, 0.5, 512)
    first = converter.convert(inputs, parameters, seed=7).codes
    assert np.array_equal(first, converter.convert(inputs, parameters, seed=7).codes)
    assert not np.array_equal(first, converter.convert(inputs, parameters, seed=8).codes)
    quiet = converter.convert(inputs, parameters, noise=False).codes
    assert np.array_equal(quiet, converter.convert(inputs, parameters, noise=False, seed=9).codes)


def test_energy_uses_scaled_design_array():
    print("without an array the design's is scaled to the sampled capacitance")
    parameters = ideal_parameters()
    inputs = np.linspace(-0.8, 0.8, 257)
    own = converter.convert(inputs, parameters, noise=False).energy
    parameters = dataclasses.replace(parameters, sampled_capacitance=2 * parameters.sampled_capacitance)
    doubled = converter.convert(inputs, parameters, noise=False).energy
    assert doubled == pytest.approx(2 * own, rel=1e-9)
    assert np.all(own > 0)


def test_tone_record_converts():
    print("4096 conversions with noise, timed for the record only")
    parameters = ideal_parameters(comparator_noise=0.3e-3, offset_common_modes=(0.015, 0.45),
                                  offsets=(1e-3, 0.0))
    inputs = spectrum.tone(0.8, 2039)
    start = time.perf_counter()
    result = converter.convert(inputs, parameters, seed=1)
    print(f"took {time.perf_counter() - start:.3f} s")
    assert result.codes.shape == (4096,)


@pytest.mark.parametrize("change", [
    {"weights_p": [0.5] * 8},
    {"weights_n": [0.5] * 10},
    {"weights_p": [0.5] * 8 + [float("nan")]},
    {"weights_n": [0.5] * 8 + [-0.01]},
    {"vref": float("nan")},
    {"sampled_capacitance": -1e-15},
    {"temperature": -300.0},
    {"offsets": (0.0, 1e-3)},
    {"offset_common_modes": (0.1, 0.1), "offsets": (0.0, 1e-3)},
    {"offset_common_modes": ()},
    {"comparator_noise": -1e-3},
])
def test_garbled_parameters_fail(change):
    print(f"parameters with {change} are refused")
    settings = dict(weights_p=[0.5] * 9, weights_n=[0.5] * 9, vref=VREF, sampled_capacitance=800e-15,
                    temperature=27.0, offset_common_modes=(0.45,), offsets=(0.0,), comparator_noise=0.0)
    settings.update(change)
    with pytest.raises(ValueError):
        converter.Parameters(**settings)


@pytest.mark.parametrize("samples", [[0.1, float("nan")], [], [[0.1, 0.2]], [float("inf")]])
def test_garbled_samples_fail(samples):
    print(f"samples {samples} are refused")
    with pytest.raises(ValueError):
        converter.convert(samples, ideal_parameters())


def test_garbled_full_scale_fails():
    print("a full scale from eight weights is refused")
    with pytest.raises(ValueError):
        converter.full_scale([0.5] * 8, [0.5] * 9, VREF)


# spectrum

def test_coherent_tone_near_nyquist():
    print("4096 samples at 10 MS/s: 2039 cycles, 4.978 MHz")
    cycles, frequency = spectrum.coherent_cycles(4096, 10e6)
    assert cycles == 2039 and spectrum.is_prime(cycles)
    assert frequency == pytest.approx(2039 / 4096 * 10e6)
    assert spectrum.coherent_cycles(4096, 10e6, frequency=1e6)[0] == 409
    assert [number for number in range(2, 30) if spectrum.is_prime(number)] == [2, 3, 5, 7, 11, 13, 17, 19, 23, 29]


@pytest.mark.parametrize("count, rate, frequency", [(4, 10e6, None), (4096, 10e6, 6e6), (4096, -1.0, None)])
def test_bad_tone_request_fails(count, rate, frequency):
    print(f"tone of {frequency} Hz in {count} samples at {rate} S/s is refused")
    with pytest.raises(ValueError):
        spectrum.coherent_cycles(count, rate, frequency)


def test_sndr_of_a_noisy_tone():
    print("unit tone with 1 mV rms of white noise: SNDR 56.99 dB")
    record = spectrum.tone(1.0, 2039) + 1e-3 * np.random.default_rng(11).standard_normal(4096)
    figures = spectrum.spectrum_figures(record, 2039)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.2)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


@pytest.mark.parametrize("second, third", [(-76.0, -70.0), (-70.0, -76.0)])
def test_sfdr_takes_the_largest_spur(second, third):
    print(f"harmonics at {second} and {third} dBc: SFDR 70 dB")
    count, cycles = 4096, 401
    index = np.arange(count)
    record = spectrum.tone(1.0, cycles)
    for order, level in ((2, second), (3, third)):
        record += 10 ** (level / 20) * np.sin(2 * np.pi * order * cycles * index / count)
    figures = spectrum.spectrum_figures(record)
    assert figures["tone_bin"] == cycles
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["spur_bin"] == (2 * cycles if second > third else 3 * cycles)
    total = 10 ** (second / 10) + 10 ** (third / 10)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(total), abs=0.01)


def test_ideal_quantiser_sndr():
    expected = 6.02 * 10 + 1.76 - 0.5
    cycles, _ = spectrum.coherent_cycles()
    parameters = ideal_parameters()
    amplitude = spectrum.tone_amplitude(parameters.full_scale, -0.5)
    record = spectrum.tone(amplitude, cycles)
    quantised = np.floor(record / parameters.lsb)
    converted = converter.convert(record, parameters, noise=False).codes
    for name, codes in (("floor quantiser", quantised), ("ideal converter", converted)):
        figures = spectrum.spectrum_figures(codes, cycles)
        print(f"{name} at -0.5 dBFS: SNDR {figures['sndr_db']:.2f} dB, expected {expected:.2f} dB")
        assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("record, cycles", [
    (np.full(64, 3.0), None),
    (np.arange(8.0), None),
    (np.r_[np.zeros(63), np.nan], None),
    (np.sin(np.arange(64.0)), 40),
])
def test_garbled_record_fails(record, cycles):
    print("a constant, short, unfinished or misread record is refused")
    with pytest.raises(ValueError):
        spectrum.spectrum_figures(record, cycles)


# linearity

def transfer(thresholds, inputs):
    return np.searchsorted(thresholds, inputs, side="right")


@pytest.mark.parametrize("wide, narrow", [(0.6, -0.3), (0.3, -0.6)])
def test_code_density_of_a_known_transfer(wide, narrow):
    print(f"code 300 changed by {wide:+} LSB and code 700 by {narrow:+} LSB")

    # Move the upper transition of the code by the change and the next one
    # by half of it, so the two codes above share the opposite change.
    thresholds = np.arange(1, 1024) - 512.0
    for code, change in ((300, wide), (700, narrow)):
        thresholds[code] += change
        thresholds[code + 1] += change / 2
    inputs = np.linspace(-520, 520, 1040 * 200)
    found = linearity.code_density(transfer(thresholds, inputs))
    assert found.codes[0] == 1 and found.codes[-1] == 1022
    assert found.dnl == pytest.approx(np.diff(thresholds) - 1, abs=0.02)
    assert found.inl == pytest.approx(thresholds[1:] - (np.arange(2, 1024) - 512.0), abs=0.02)

    larger = wide if abs(wide) > abs(narrow) else narrow
    assert linearity.worst(found.dnl) == pytest.approx(larger, abs=0.02)
    assert linearity.worst(found.inl) == pytest.approx(larger, abs=0.02)


def test_missing_code_reads_minus_one():
    print("a missing code has a DNL of -1")
    thresholds = np.arange(1, 1024) - 512.0
    thresholds[399] += 1.0
    found = linearity.code_density(transfer(thresholds, np.linspace(-520, 520, 1040 * 100)))
    assert found.dnl[399] == pytest.approx(-1.0)
    assert found.dnl[398] == pytest.approx(1.0, abs=0.03)


def test_ideal_ramp_through_the_model():
    print("a slow ramp through the ideal converter")
    parameters = ideal_parameters()
    codes = converter.convert(linearity.ramp(parameters.full_scale), parameters, noise=False).codes
    found = linearity.code_density(codes)
    print(f"worst DNL {linearity.worst(found.dnl):+.3f}, worst INL {linearity.worst(found.inl):+.3f} LSB")
    assert np.max(np.abs(found.dnl)) < 0.05
    assert np.max(np.abs(found.inl)) < 0.05


@pytest.mark.parametrize("codes", [
    np.r_[np.arange(1, 1023).repeat(8), 1023],
    np.r_[0, np.arange(1, 1023).repeat(8), 1023, 1024],
    np.r_[0, np.arange(1, 1023).repeat(8) + 0.5, 1023],
    np.r_[0, np.arange(1, 1023).repeat(2), 1023],
    np.r_[0, np.full(100, np.nan), 1023],
])
def test_garbled_ramp_fails(codes):
    print("a ramp that misses an end, leaves the range or holds bad codes is refused")
    with pytest.raises(ValueError):
        linearity.code_density(codes)


@pytest.mark.parametrize("values, expected", [([0.1, -0.7, 0.6], -0.7), ([0.1, 0.7, -0.6], 0.7)])
def test_worst_keeps_the_sign(values, expected):
    print(f"worst of {values} is {expected}")
    assert linearity.worst(values) == expected
    assert linearity.worst(values[::-1]) == expected


def test_decision_times_follow_the_frame():
    print("decisions integrate 4.67 ns after TRACK falls, then one CLK cycle apart")
    times = converter.decision_times()
    assert times.shape == (converter.BITS,)
    assert times[0] == pytest.approx(4.67e-9)
    assert np.diff(times) == pytest.approx(np.full(converter.BITS - 1, 8.3333e-9))
    assert converter.decision_times(after=0.6e-9)[0] == pytest.approx(4.07e-9)
