"""Array transitions by null measurement"""

import pytest

import dac_transitions as bench


def test_pattern_of_the_mid_code():
    print("code 510: MSB low, the next eight decisions high")
    positive, negative = bench.code_pattern(510)
    assert positive == [1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert negative == [0, 1, 1, 1, 1, 1, 1, 1, 1]


def test_pattern_switches_one_side_per_decision():
    print("every decision grounds exactly one side, the higher one")
    for code in (0, 30, 510, 512, 992, 1022):
        positive, negative = bench.code_pattern(code)
        assert all(plate + other == 1 for plate, other in zip(positive, negative))
        high = [code >> decision & 1 for decision in range(9, 0, -1)]
        assert [1 - bit for bit in high] == positive


@pytest.mark.parametrize("code", [31, -2, 1024])
def test_pattern_of_an_odd_or_outside_code_fails(code):
    print(f"code {code} has no last-decision transition")
    with pytest.raises(ValueError):
        bench.code_pattern(code)


def test_ideal_transitions():
    print("transitions at -481, -1 and +481 LSB of the full scale")
    lsb = 1.76 / 1024
    assert bench.ideal_transition(30) == pytest.approx(-481 * lsb)
    assert bench.ideal_transition(510) == pytest.approx(-lsb)
    assert bench.ideal_transition(992) == pytest.approx(481 * lsb)


def test_full_scale_and_offset_from_known_transitions():
    print("a 1.75 Vpp converter with 2 mV offset")
    lsb, offset = 1.75 / 1024, 2e-3
    transitions = {code: (code + 1 - 512) * lsb + offset for code in bench.CODES}
    full_scale, found = bench.implied(transitions)
    assert full_scale == pytest.approx(1.75, rel=1e-9)
    assert found == pytest.approx(offset, abs=1e-9)


def test_offset_sign_and_scale():
    print("a doubled or negated offset reads as such, and an end offset leaves the gain")
    lsb = 1.8 / 1024
    for offset in (-3e-3, 6e-3):
        transitions = {code: (code + 1 - 512) * lsb + offset for code in bench.CODES}
        assert bench.implied(transitions)[1] == pytest.approx(offset, abs=1e-9)
    transitions = {code: (code + 1 - 512) * lsb for code in bench.CODES}
    transitions[992] += 962 * lsb * 0.01
    assert bench.implied(transitions)[0] == pytest.approx(1.8 * 1.01, rel=1e-9)


def test_missing_or_falling_transitions_fail():
    print("a missing code or transitions that fall with code must fail")
    with pytest.raises(ValueError, match="no transition"):
        bench.implied({30: -0.8, 510: 0.0})
    with pytest.raises(ValueError, match="fall"):
        bench.implied({30: 0.8, 510: 0.0, 992: -0.8})


def test_deck_applies_the_pattern_in_hold_only():
    print("commands at VREF while tracking, the pattern after TRACK falls")
    probes = [(30, -0.8), (992, 0.8)]
    text = bench.deck("check", "header.spice", "cells.spice", probes)
    line = next(line for line in text.splitlines() if line.startswith("VDACP8 "))
    fields = line[line.index("(") + 1:line.rindex(")")].split()
    points = [(float(time.rstrip("n")) * 1e-9, value) for time, value in zip(fields[0::2], fields[1::2])]
    for start in bench.probe_times(len(probes)):
        track_end = start + bench.TRACK_HIGH
        level = [value for time, value in points if start + 1e-9 < time < track_end]
        assert all(value == "{vdd}" for value in level)
    grounded = [time for time, value in points if value == "0"]
    assert grounded and min(grounded) > bench.START + bench.TRACK_HIGH
    assert "set num_threads=1" in text


def test_missing_environment_fails(outside_signoff):
    print("the bench run outside signoff must fail")
    result = outside_signoff(bench.__file__)
    assert result.returncode != 0
    assert "full_scale_vpp" not in result.stdout
