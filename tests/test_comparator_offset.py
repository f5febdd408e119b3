"""Comparator offset search"""
import pathlib
import threading
import time

import numpy as np
import pytest

import comparator_offset as bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "comparator_offset.py"


def comparator(offset):
    """Ideal comparator with a given input-referred offset: OUTP wins above it."""
    return lambda level: level > offset


def run_search(decide, stages=bench.STAGES):
    """The bench's staged search against a comparator model in place of ngspice."""
    record = [(level, decide(level)) for level in bench.first_probes()]
    for _ in range(stages - 1):
        probes = bench.inner_probes(bench.bracket_from_record(record))
        record += [(level, decide(level)) for level in probes]
    return record


def write_waves(path, outp, outn, vdd=1.2):
    """Waveform table as the deck writes it, one constant pair of levels per cycle."""
    times = []
    rows = []
    for index, (plus, minus) in enumerate(zip(outp, outn)):
        start = bench.RISE_START + index * bench.PERIOD
        for time in (start + 0.5e-9, start + 6e-9):
            times.append(time)
            rows.append((time, plus, minus, vdd))
    with open(path, "w") as stream:
        stream.write("time outp outn vdd\n")
        for row in rows:
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")


@pytest.mark.parametrize("offset", [1.2345e-3, -1.2345e-3, 7.9e-3, -0.3e-3])
def test_search_finds_known_offset(offset):
    print(f"staged search on an ideal comparator with {offset * 1e3:+.4f} mV offset")
    found, half_width = bench.offset_from_record(run_search(comparator(offset)))
    assert half_width < 0.01e-3
    assert abs(found - offset) <= half_width
    assert abs(found - offset) < 0.02e-3


def test_search_catches_factor_of_two_and_sign():
    print("a 2 mV offset must not read as 1 mV, 4 mV or -2 mV")
    found, _ = bench.offset_from_record(run_search(comparator(2e-3)))
    for wrong in (1e-3, 4e-3, -2e-3):
        assert abs(found - wrong) > 0.5e-3


def test_sign_convention_of_record():
    print("OUTP winning above +3 mV is an offset of +3 mV")
    record = [(level * 1e-3, level > 3) for level in range(-10, 11)]
    found, half_width = bench.offset_from_record(record)
    assert found == pytest.approx(3.5e-3)
    assert half_width == pytest.approx(0.5e-3)


def test_small_memory_is_accepted_as_overlap():
    print("low and high decisions that overlap by 20 uV give the middle of the overlap")
    record = [(-1e-3, False), (0.51e-3, False), (0.49e-3, True), (1e-3, True)]
    found, half_width = bench.offset_from_record(record)
    assert found == pytest.approx(0.5e-3)
    assert half_width == pytest.approx(0.01e-3)


def test_scrambled_record_fails():
    print("decisions that overlap by 1 mV are a broken record")
    record = [(-2e-3, False), (1e-3, False), (0e-3, True), (2e-3, True)]
    with pytest.raises(ValueError, match="not monotonic"):
        bench.offset_from_record(record)


@pytest.mark.parametrize("record", [[], [(level * 1e-3, True) for level in range(3)],
                                    [(level * 1e-3, False) for level in range(3)]])
def test_record_without_transition_fails(record):
    print(f"a record of {len(record)} decisions without a transition must fail")
    with pytest.raises(ValueError):
        bench.offset_from_record(record)


def test_offset_change_in_both_orders():
    print("change is largest minus smallest whichever common mode holds either")
    cms = bench.LOCKED_CMS
    rising = dict(zip(cms, np.array([0.1, 0.2, 0.3, 0.4, 0.9]) * 1e-3))
    falling = dict(zip(cms, np.array([0.9, 0.4, 0.3, 0.2, 0.1]) * 1e-3))
    negative = dict(zip(cms, np.array([-0.2, 0.1, -1.0, 0.3, 0.0]) * 1e-3))
    assert bench.offset_change(rising) == pytest.approx(0.8e-3)
    assert bench.offset_change(falling) == pytest.approx(0.8e-3)
    assert bench.offset_change(negative) == pytest.approx(1.3e-3)


def test_offset_change_ignores_design_common_modes():
    print("an offset at -50 mV must not enter the locked change")
    offsets = {cm: 0.0 for cm in bench.LOCKED_CMS}
    offsets[-0.05] = 5e-3
    assert bench.offset_change(offsets) == 0.0


def test_offset_change_with_missing_common_mode_fails():
    print("a locked common mode without an offset must fail")
    offsets = {cm: 0.0 for cm in bench.LOCKED_CMS[1:]}
    with pytest.raises(ValueError, match="no offset"):
        bench.offset_change(offsets)


def test_labels():
    print("common mode labels match the delay bench")
    assert bench.cm_label(0.5) == "cm_500mv"
    assert bench.cm_label(0.015) == "cm_15mv"
    assert bench.cm_label(-0.05) == "cm_m50mv"


def test_decisions_from_waveforms(tmp_path):
    print("decisions read from OUTP and OUTN in each cycle")
    path = tmp_path / "waves.txt"
    write_waves(path, [1.2, 0.0, 1.2], [0.0, 1.2, 0.0])
    waves = bench.read_waveforms(path)
    assert bench.decisions(waves, 3) == [True, False, True]


def test_unresolved_output_reads_as_undecided(tmp_path):
    print("outputs near mid-rail in one cycle give no decision")
    path = tmp_path / "waves.txt"
    write_waves(path, [1.2, 0.6, 1.2], [0.0, 0.6, 0.0])
    assert bench.decisions(bench.read_waveforms(path), 3) == [True, None, True]


def test_undecided_probe_narrows_nothing():
    print("an undecided probe inside the bracket leaves it, one outside must fail")
    record = [(-1e-3, False), (0.2e-3, None), (1e-3, True)]
    assert bench.bracket_from_record(record) == pytest.approx((-1e-3, 1e-3))
    assert bench.bracket_from_record(list(reversed(record))) == pytest.approx((-1e-3, 1e-3))
    with pytest.raises(ValueError, match="undecided"):
        bench.bracket_from_record([(-1e-3, False), (1e-3, True), (3e-3, None)])
    with pytest.raises(ValueError):
        bench.bracket_from_record([(0.0, None)])


def test_short_waveforms_fail(tmp_path):
    print("waveforms that end before the last cycle must fail")
    path = tmp_path / "waves.txt"
    write_waves(path, [1.2, 0.0], [0.0, 1.2])
    with pytest.raises(ValueError, match="before cycle"):
        bench.decisions(bench.read_waveforms(path), 3)


def test_garbled_waveforms_fail(tmp_path):
    print("a table with a missing column or no header must fail")
    path = tmp_path / "waves.txt"
    path.write_text("time outp outn vdd\n1e-9 1.2 0.0\n")
    with pytest.raises(ValueError):
        bench.read_waveforms(path)
    path.write_text("1e-9 1.2 0.0 1.2\n")
    with pytest.raises(ValueError):
        bench.read_waveforms(path)
    path.write_text("time outp vdd\n1e-9 1.2 1.2\n")
    with pytest.raises(ValueError, match="outn"):
        bench.decisions(bench.read_waveforms(path), 1)


def test_deck_steps_inputs_in_reset_phase():
    print("each input step falls between the clock's fall and the next rise")
    cycles = bench.schedule({0.25: [1e-3, -1e-3], 0.05: [2e-3]})
    text = bench.deck("check", "header.spice", "cells.spice", cycles)
    assert cycles == [(0.25, 1e-3), (0.25, -1e-3), (0.05, 2e-3)]
    line = next(line for line in text.splitlines() if line.startswith("VDP"))
    values = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(value.rstrip("n")) * 1e-9 for value in values[0::2]]
    for time in times[1:]:
        phase = (time - bench.RISE_START) % bench.PERIOD
        assert 4.27e-9 < phase < bench.PERIOD - 0.5e-9
    assert float(values[1]) == pytest.approx(0.5e-3)
    assert float(values[-1]) == pytest.approx(1e-3)


def test_missing_environment_fails(outside_signoff):
    print("the bench run outside signoff must fail")
    result = outside_signoff(SCRIPT)
    assert result.returncode != 0
    assert "offset_change_mv" not in result.stdout


def chain_simulator(offsets, calls=None, failing=None, delay=0.0):
    """simulate stand-in: an ideal comparator per run folder, named by its common mode."""
    def simulate(name, header, netlist, cycles, folder):
        cm = next(cm for cm in offsets if bench.cm_label(cm) == folder.name)
        if calls is not None:
            calls.append((folder.name, name, cycles))
        if cm == failing:
            raise RuntimeError(f"ngspice exited with 1, {name}")
        time.sleep(delay)
        return [level > offsets[cm] for _, level in cycles]
    return simulate


def test_each_common_mode_runs_its_own_chain(tmp_path, monkeypatch):
    print("every stage deck holds one common mode, in that common mode's own folder")
    offsets = {0.5: 1.1e-3, 0.25: -0.4e-3, 0.05: 3.3e-3}
    calls = []
    monkeypatch.setattr(bench, "simulate", chain_simulator(offsets, calls))
    records, failures = bench.search("header.spice", "cells.spice", tmp_path, tuple(offsets))
    assert failures == {}
    assert len(calls) == bench.STAGES * len(offsets)
    for folder, name, cycles in calls:
        assert {cm for cm, _ in cycles} == {next(cm for cm in offsets if bench.cm_label(cm) == folder)}
        assert name.startswith("stage_")
    for cm, offset in offsets.items():
        assert (tmp_path / bench.cm_label(cm)).is_dir()
        assert records[cm] == run_search(comparator(offset))


def test_chains_run_at_once(tmp_path):
    print("the chains of all common modes are started together")
    cms = bench.LOCKED_CMS + bench.DESIGN_CMS
    meeting = threading.Barrier(len(cms), timeout=10)

    def chain(header, netlist, folder, cm, stop):
        meeting.wait()
        return [(-1e-3, False), (1e-3, True)], None
    records, failures = bench.search("header.spice", "cells.spice", tmp_path, cms, chain=chain)
    assert set(records) == set(cms)
    assert failures == {}


def test_failed_record_leaves_the_others_going(tmp_path, monkeypatch):
    print("a common mode whose offset lies beyond the range is reported, the others finish")
    offsets = {0.5: 0.2e-3, 0.25: -40e-3, 0.05: -1.7e-3}
    calls = []
    monkeypatch.setattr(bench, "simulate", chain_simulator(offsets, calls))
    records, failures = bench.search("header.spice", "cells.spice", tmp_path, tuple(offsets))
    assert set(failures) == {0.25}
    assert "below the search range" in failures[0.25]
    assert sum(folder == "cm_250mv" for folder, _, _ in calls) == 1
    found, _, left_out = bench.offsets_found(records, failures, tuple(offsets))
    assert set(left_out) == {0.25}
    for cm in (0.5, 0.05):
        assert abs(found[cm] - offsets[cm]) < 0.02e-3


def test_simulation_error_names_its_common_mode(tmp_path, monkeypatch):
    print("an ngspice error in one chain fails the search with its common mode, the others stop early")
    offsets = {0.5: 0.2e-3, 0.25: 0.1e-3, 0.05: -0.3e-3}
    calls = []
    monkeypatch.setattr(bench, "simulate", chain_simulator(offsets, calls, failing=0.25, delay=0.2))
    with pytest.raises(RuntimeError, match="common mode 250 mV: ngspice exited with 1, stage_1"):
        bench.search("header.spice", "cells.spice", tmp_path, tuple(offsets))
    for folder in ("cm_500mv", "cm_50mv"):
        assert sum(name == folder for name, _, _ in calls) < bench.STAGES


def test_unreadable_waveforms_keep_their_kind(tmp_path):
    print("a waveform error stays a ValueError and names its common mode")

    def chain(header, netlist, folder, cm, stop):
        if cm == 0.05:
            raise ValueError("no vector outn in the waveforms")
        return [(-1e-3, False), (1e-3, True)], None
    with pytest.raises(ValueError, match="common mode 50 mV: no vector outn"):
        bench.search("header.spice", "cells.spice", tmp_path, bench.LOCKED_CMS, chain=chain)
