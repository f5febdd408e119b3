"""Comparator memory searches"""
import pathlib

import pytest

import comparator_memory as bench
import comparator_offset

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "comparator_memory.py"


class Comparator:
    """Ideal comparator whose threshold moves with the decision before.

    The first decision of a transient follows the operating point and sees
    the threshold after reset. Every later one sees the threshold after its
    predecessor's decision.
    """

    def __init__(self, offset, memory, after_reset):
        self.offset = offset
        self.memory = memory
        self.after_reset = after_reset

    def threshold(self, previous, cm):
        base = self.offset(cm) if callable(self.offset) else self.offset
        if previous is None:
            return base + self.after_reset
        return base + (0.5 if previous else -0.5) * self.memory

    def simulate(self, name, header, netlist, cycles, folder):
        found, previous = [], None
        for cm, level in cycles:
            previous = level > self.threshold(previous, cm)
            found.append(previous)
        return found

    def first_decisions(self, name, header, netlist, probes, folder):
        return [self.simulate(name, header, netlist, [probe], folder)[0] for probe in probes]


def measure(comparator, monkeypatch):
    """Every search of the bench against a comparator model in place of ngspice."""
    monkeypatch.setattr(bench, "simulate", comparator.simulate)
    monkeypatch.setattr(bench, "first_decisions", comparator.first_decisions)
    records = bench.searches("header", "netlist", pathlib.Path("."))
    return bench.memories(records["conditioned"], records["reset"])


@pytest.mark.parametrize("memory", [0.04e-3, -0.04e-3, 0.2e-3, -0.3e-3])
def test_known_memory_is_found(memory, monkeypatch):
    print(f"comparator that moves {memory * 1e3:+.3f} mV after a high decision against a low one")
    found = measure(Comparator(-2.7e-3, memory, 0.0), monkeypatch)
    for cm in bench.CMS:
        assert found[cm]["memory"] == pytest.approx(memory, abs=bench.RESOLUTION)
        assert found[cm]["after_reset"] == pytest.approx(0.0, abs=bench.RESET_RESOLUTION)


@pytest.mark.parametrize("after_reset", [0.06e-3, -0.35e-3, 0.6e-3])
def test_known_memory_after_reset_is_found(after_reset, monkeypatch):
    print(f"comparator whose first decision after reset moves {after_reset * 1e3:+.3f} mV")
    found = measure(Comparator(3.1e-3, 0.02e-3, after_reset), monkeypatch)
    for cm in bench.CMS:
        assert found[cm]["after_reset"] == pytest.approx(after_reset, abs=bench.RESET_RESOLUTION)
        assert found[cm]["memory"] == pytest.approx(0.02e-3, abs=bench.RESOLUTION)


class SlowFirstDecision(Comparator):
    """Comparator whose first decision after reset stays unresolved within 30 uV of its threshold."""

    def first_decisions(self, name, header, netlist, probes, folder):
        found = []
        for cm, level in probes:
            threshold = self.threshold(None, cm)
            found.append(None if abs(level - threshold) < 30e-6 else level > threshold)
        return found


def test_undecided_first_decisions_step_aside(monkeypatch):
    print("a first decision left undecided at the steady threshold must not stall the reset search")
    found = measure(SlowFirstDecision(1.2e-3, 0.0, 0.0), monkeypatch)
    for cm in bench.CMS:
        assert found[cm]["after_reset"] == pytest.approx(0.0, abs=bench.RESET_RESOLUTION + 30e-6)


def test_next_level_alternates_about_an_undecided_start():
    print("probes after undecided ones alternate about the start and widen")
    levels = [bench.next_level([(0.0, None)] * tries, 1e-3, step=10e-6) for tries in range(4)]
    assert levels == pytest.approx([1e-3, 1e-3 - 10e-6, 1e-3 + 20e-6, 1e-3 - 30e-6])


def test_factor_of_two_and_sign_are_caught(monkeypatch):
    print("0.1 mV of memory must not read as 0.05, 0.2 or -0.1 mV")
    found = measure(Comparator(0.0, 0.1e-3, -0.1e-3), monkeypatch)
    for cm in bench.CMS:
        for wrong in (0.05e-3, 0.2e-3, -0.1e-3):
            assert abs(found[cm]["memory"] - wrong) > 0.03e-3
            assert abs(found[cm]["after_reset"] + wrong) > 0.03e-3


def test_memory_differs_per_common_mode(monkeypatch):
    print("a threshold that moves with common mode keeps each common mode's memory its own")
    found = measure(Comparator(lambda cm: 4e-3 * cm - 1e-3, 0.05e-3, 0.0), monkeypatch)
    for cm in bench.CMS:
        high, low = found[cm]["high"], found[cm]["low"]
        assert 0.5 * (high + low) == pytest.approx(4e-3 * cm - 1e-3, abs=bench.RESOLUTION)


def test_no_probe_follows_the_operating_point(monkeypatch):
    print("memory after reset must not leak into the steady searches")
    comparator = Comparator(1e-3, 0.0, 2e-3)
    found = measure(comparator, monkeypatch)
    for cm in bench.CMS:
        assert found[cm]["memory"] == pytest.approx(0.0, abs=bench.RESOLUTION)
        assert found[cm]["high"] == pytest.approx(1e-3, abs=bench.RESOLUTION)


@pytest.mark.parametrize("offset", [0.5e-3, -2.7e-3, 7.3e-3])
def test_memory_larger_than_the_guard_is_found(offset, monkeypatch):
    print(f"memory of five times the guard at {offset * 1e3:+.1f} mV offset is still found")
    memory = -5 * bench.GUARD
    found = measure(Comparator(offset, memory, 0.0), monkeypatch)
    for cm in bench.CMS:
        assert found[cm]["memory"] == pytest.approx(memory, abs=bench.RESOLUTION)


def test_forcing_decision_that_fails_stops_the_stage(monkeypatch):
    print("a forcing decision that comes out wrong must stop the run")
    monkeypatch.setattr(bench, "simulate", lambda name, header, netlist, cycles, folder: [False] * len(cycles))
    with pytest.raises(RuntimeError, match="forcing decision"):
        bench.run_stage("stage", "header", "netlist", pathlib.Path("."), [(0.5, None, 0.0)])


def test_stage_keeps_probe_order(monkeypatch):
    print("a stage returns the decision of each probe, not of its forcing cycle")
    seen = []

    def simulate(name, header, netlist, cycles, folder):
        seen.extend(cycles)
        return [level > 0 for _, level in cycles]

    monkeypatch.setattr(bench, "simulate", simulate)
    probes = [(0.5, (1e-3, True), -2e-3), (0.5, (-1e-3, False), 2e-3), (0.05, None, 3e-3)]
    assert bench.run_stage("stage", "header", "netlist", pathlib.Path("."), probes) == [False, True, True]
    assert seen == [(0.5, bench.OPENING), (0.5, 1e-3), (0.5, -2e-3), (0.5, -1e-3), (0.5, 2e-3), (0.05, 3e-3)]


@pytest.mark.parametrize("values, expected", [([0.01, -0.05], -0.05), ([-0.05, 0.01], -0.05),
                                              ([0.05, -0.01], 0.05), ([-0.01, 0.05], 0.05),
                                              ([0.02, 0.07, 0.03], 0.07), ([0.03, 0.07, 0.02], 0.07)])
def test_worst_in_both_orders(values, expected):
    print(f"worst of {values} is {expected}")
    assert bench.worst(values) == expected


def test_worst_of_nothing_fails():
    print("no figures, no worst")
    with pytest.raises(ValueError):
        bench.worst([])


def test_memories_in_both_orders():
    print("memory is after high less after low, whichever is larger")
    for high, low in ((1.2e-3, 1.0e-3), (1.0e-3, 1.2e-3)):
        conditioned = {(0.5, "high"): [(high - 1e-6, False), (high + 1e-6, True)],
                       (0.5, "low"): [(low - 1e-6, False), (low + 1e-6, True)]}
        after_reset = {0.5: [(1.5e-3 - 1e-6, False), (1.5e-3 + 1e-6, True)]}
        found = bench.memories(conditioned, after_reset)[0.5]
        assert found["memory"] == pytest.approx(high - low)
        assert found["after_reset"] == pytest.approx(1.5e-3 - 0.5 * (high + low))


@pytest.mark.parametrize("record", [[], [(1e-3, True), (2e-3, True)], [(1e-3, False), (2e-3, None)]])
def test_record_without_turn_fails(record):
    print(f"a record of {len(record)} decisions without a turn gives no threshold")
    with pytest.raises(ValueError):
        bench.threshold(record)


def test_conditioned_search_steps_out_then_halves():
    print("a conditioned search starts on the shared threshold, steps out by the guard, then halves")
    assert bench.conditioned_levels([], 1e-3) == pytest.approx([1e-3])
    assert bench.conditioned_levels([(1e-3, True)], 1e-3) == pytest.approx([1e-3 - bench.GUARD])
    record = [(0.9e-3, False), (1.1e-3, True)]
    assert bench.conditioned_levels(record, 1e-3) == pytest.approx([1e-3])
    assert bench.conditioned_levels([(1e-3, False), (1.01e-3, True)], 1e-3) == []
    assert bench.conditioned_levels([(0.9e-3, True), (1.1e-3, True)], 1e-3) == pytest.approx([0.7e-3])


def test_next_level_steps_outside_a_record_without_turn():
    print("a record of high decisions only probes below its lowest")
    assert bench.next_level([(0.2e-3, True)], 0.0, reach=0.4e-3) == pytest.approx(-0.2e-3)
    assert bench.next_level([(0.2e-3, False)], 0.0, reach=0.4e-3) == pytest.approx(0.6e-3)
    assert bench.next_level([], 0.1e-3) == pytest.approx(0.1e-3)
    assert bench.next_level([(0.0, False), (1e-3, True)], 5.0) == pytest.approx(0.5e-3)


def fake_run(text):
    """run_ngspice stand-in that leaves the given waveform table."""
    def run(deck_path, label, niceness=0):
        deck_path.with_suffix(".txt").write_text(text)
    return run


def run_main(tmp_path, monkeypatch, run):
    monkeypatch.setattr(comparator_offset, "run_ngspice", run)
    monkeypatch.setattr(bench, "run_ngspice", run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return bench.main()


def test_waveforms_without_a_vector_fail(tmp_path, monkeypatch, capsys):
    print("a waveform file without OUTN must end the run non-zero")
    code = run_main(tmp_path, monkeypatch, fake_run("time outp vdd\n1e-9 1.2 1.2\n1e-6 1.2 1.2\n"))
    assert code != 0
    assert "outn" in capsys.readouterr().err


def test_empty_waveforms_fail(tmp_path, monkeypatch):
    print("an empty waveform file must end the run non-zero")
    assert run_main(tmp_path, monkeypatch, fake_run("")) != 0


def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    print("an ngspice error must end the run non-zero")

    def run(deck_path, label, niceness=0):
        raise RuntimeError(f"ngspice exited with 1, {label}")
    assert run_main(tmp_path, monkeypatch, run) != 0
    assert "ngspice" in capsys.readouterr().err


def test_missing_environment_fails(outside_signoff):
    print("the bench run outside signoff must fail")
    result = outside_signoff(SCRIPT)
    assert result.returncode != 0
    assert "memory_cm_500mv_mv" not in result.stdout


def one_cycle_table(high):
    """Waveform table of one decision, OUTP high or low."""
    outp, outn = (1.2, 0.0) if high else (0.0, 1.2)
    return "time outp outn vdd\n" + "".join(f"{time:.6e} {outp} {outn} 1.2\n" for time in (0.0, 5e-9, 9e-9))


def test_first_decisions_alter_and_read_each_probe(tmp_path, monkeypatch):
    print("reset probes share one run, each with its own sources and its own waveform file")
    probes = [(0.5, -3e-3), (0.05, 1e-3), (-0.05, 2e-3)]

    def run(deck_path, label):
        text = deck_path.read_text()
        for index, (cm, level) in enumerate(probes):
            assert f"alter @vdp[pwl] = [ 0 {level / 2:.9g} ]" in text
            assert f"alter @vcm[pwl] = [ 0 {cm:.9g} ]" in text
            (tmp_path / f"{label}_{index}.txt").write_text(one_cycle_table(index != 1))
    monkeypatch.setattr(bench, "run_ngspice", run)
    assert bench.first_decisions("reset_1", "header.spice", "cells.spice", probes, tmp_path) == [True, False, True]


def test_first_decisions_with_a_missing_file_fail(tmp_path, monkeypatch):
    print("a reset probe whose waveform file is missing or garbled must fail")
    probes = [(0.5, 0.0), (0.35, 0.0)]

    def run(deck_path, label):
        (tmp_path / f"{label}_0.txt").write_text(one_cycle_table(True))
        (tmp_path / f"{label}_1.txt").write_text("time outp vdd\n0 1.2 1.2\n9e-9 1.2 1.2\n")
    monkeypatch.setattr(bench, "run_ngspice", run)
    with pytest.raises(ValueError, match="outn"):
        bench.first_decisions("reset_1", "header.spice", "cells.spice", probes, tmp_path)
    (tmp_path / "reset_1_1.txt").unlink()
    monkeypatch.setattr(bench, "run_ngspice", lambda deck_path, label: None)
    with pytest.raises(OSError):
        bench.first_decisions("reset_1", "header.spice", "cells.spice", probes, tmp_path)
