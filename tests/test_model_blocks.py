"""Block runs of the converter model"""
import dataclasses
import threading

import numpy as np
import pytest

import model_agreement
import model_blocks
from model import array, converter

WEIGHT_FIGURES = {
    **{f"weight_{side}{index}": 0.5 ** index for side in "pn" for index in range(1, model_blocks.BITS + 1)},
    **{f"coupling_{side}{index}": 1e-3 * 0.5 ** index for side in "pn" for index in range(1, model_blocks.BITS + 1)},
    "sampled_p_ff": 420.0, "sampled_n_ff": 424.0, "input_feedthrough": 2e-3,
}
OFFSETS = {0.45: 0.3e-3, 0.23: 0.2e-3, 0.12: 0.1e-3, 0.05: 0.0, 0.015: -0.1e-3}


NOISE_RUNS = ["noise"] * 5
BLOCK_RUNS = len(NOISE_RUNS) + 2


def fake_blocks(monkeypatch, meeting=None, noise=None, search_error=None):
    """run_deck and search stand-ins that meet at a barrier and log what ran."""
    ran = []

    def run_deck(name, source, header, netlist, folder):
        if meeting is not None:
            meeting.wait()
        ran.append(name)
        if name == "weights":
            return dict(WEIGHT_FIGURES)
        if noise is not None:
            return dict(noise)
        mv = int(folder.name.removeprefix("cm_").removesuffix("mv"))
        return {"input_noise_mv": 0.25 if mv == 150 else 0.2}

    def search(header, netlist, folder, cms):
        if meeting is not None:
            meeting.wait()
        ran.append("offset")
        if search_error is not None:
            raise search_error
        return {cm: [(OFFSETS[cm] - 1e-6, False), (OFFSETS[cm] + 1e-6, True)] for cm in cms}, {}

    monkeypatch.setattr(model_blocks, "run_deck", run_deck)
    monkeypatch.setattr(model_blocks, "search", search)
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return ran


def test_block_runs_start_at_once(tmp_path, monkeypatch):
    print("the weight deck, the .noise deck and the offset search run together")
    ran = fake_blocks(monkeypatch, meeting=threading.Barrier(BLOCK_RUNS, timeout=10))
    found = model_blocks.block_parameters("header.spice", "cells.spice", tmp_path, "check")
    assert sorted(ran) == NOISE_RUNS + ["offset", "weights"]
    assert found["comparator_noise"] == pytest.approx(0.25e-3)
    assert found["sampled_capacitance"] == pytest.approx(422e-15)
    assert list(found["offset_common_modes"]) == sorted(OFFSETS)
    assert found["offsets"] == pytest.approx(np.array([OFFSETS[cm] for cm in sorted(OFFSETS)]))
    assert found["vref"] == 0.9


def test_noise_failure_fails_after_the_others_end(tmp_path, monkeypatch):
    print("a .noise run without its figure fails with that reason, once the other runs have ended")
    ran = fake_blocks(monkeypatch, noise={})
    with pytest.raises(ValueError, match="noise run printed no input_noise_mv"):
        model_blocks.block_parameters("header.spice", "cells.spice", tmp_path, "check")
    assert sorted(ran) == NOISE_RUNS + ["offset", "weights"]


def test_noise_decks_one_common_mode_each(tmp_path):
    print("the .noise deck is split into one copy for each common mode from 50 mV up")
    sources = model_blocks.noise_sources(tmp_path)
    assert sorted(sources) == [50, 150, 250, 350, 500]
    for mv, path in sources.items():
        loops = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("foreach mv")]
        assert loops == [f"foreach mv {mv}"]
        assert path.parent.name == f"cm_{mv}mv"


def test_noise_deck_without_its_loop_fails(tmp_path):
    print("a .noise deck whose common-mode loop is missing is refused")
    source = tmp_path / "deck.sp"
    source.write_text("* deck\n.control\nnoise v(a) vin dec 10 1k 1G\n.endc\n")
    with pytest.raises(ValueError, match="expected one 'foreach mv' loop"):
        model_blocks.noise_sources(tmp_path, source)


def test_offset_failure_keeps_its_reason(tmp_path, monkeypatch):
    print("an ngspice error in the offset search fails the block runs with its reason")
    fake_blocks(monkeypatch, search_error=RuntimeError("common mode 120 mV: ngspice exited with 1, stage_2"))
    with pytest.raises(RuntimeError, match="common mode 120 mV"):
        model_blocks.block_parameters("header.spice", "cells.spice", tmp_path, "check")


def test_too_few_offsets_fail(tmp_path, monkeypatch):
    print("an offset search left with three common modes fails the block runs")
    fake_blocks(monkeypatch)

    def search(header, netlist, folder, cms):
        records = {cm: [(-1e-3, False), (1e-3, True)] for cm in cms}
        return records, {cm: "every decision low" for cm in cms[:2]}
    monkeypatch.setattr(model_blocks, "search", search)
    with pytest.raises(ValueError, match="offsets at 3 of 5 common modes"):
        model_blocks.block_parameters("header.spice", "cells.spice", tmp_path, "check")


def fake_agreement(monkeypatch, tmp_path, meeting=None, failing=None):
    """Stand-ins of the three runs of model_agreement, each meeting at a barrier."""
    def part(name, value):
        def run(*arguments):
            if meeting is not None:
                meeting.wait()
            if name == failing:
                raise RuntimeError(f"{name} failed")
            return value
        return run

    monkeypatch.setattr(model_agreement, "signoff_inputs", lambda bench: ("header.spice", "cells.spice", tmp_path, 0.6))
    monkeypatch.setattr(model_agreement, "transistor_levels", part("levels", [(0.0, 512)] * model_agreement.LEVELS))
    monkeypatch.setattr(model_agreement, "null_measurement", part("null", (1.76, 0.0)))
    ideal = converter.parameters_from_array(array.design_array(), vref=0.9, temperature=27.0,
                                            offset_common_modes=(0.45,), offsets=(0.0,), comparator_noise=0.0)
    monkeypatch.setattr(model_agreement, "block_parameters", part("blocks", dataclasses.asdict(ideal)))


def test_agreement_runs_start_at_once(tmp_path, monkeypatch, capsys):
    print("the 16-level run, the null measurement and the block runs start together")
    fake_agreement(monkeypatch, tmp_path, meeting=threading.Barrier(3, timeout=10))
    assert model_agreement.main() == 0
    printed = capsys.readouterr()
    assert "null measurement 1.76000 Vpp" in printed.err
    assert "null_full_scale_vpp = 1.760000" in printed.out
    assert "mean_abs_code_difference_lsb = " in printed.out


@pytest.mark.parametrize("failing", ["levels", "null", "blocks"])
def test_agreement_fails_with_the_reason(tmp_path, monkeypatch, capsys, failing):
    print(f"a failure of the {failing} run ends model_agreement non-zero with its reason")
    fake_agreement(monkeypatch, tmp_path, failing=failing)
    assert model_agreement.main() == 1
    assert f"model_agreement: {failing} failed" in capsys.readouterr().err
