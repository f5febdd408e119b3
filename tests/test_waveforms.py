"""Simulator output readers"""
import numpy as np
import pytest

from model import waveforms


def test_figures_from_tool_output():
    print("waveforms: figure lines")
    text = "dc_levels: +0.05581 V -> 544\nwords = 9\nbad_words = 0\ncode_error_lsb = oops\n"
    assert waveforms.figures(text) == {"words": 9, "bad_words": 0}
    assert waveforms.figures("") == {}


def test_one_figure():
    print("waveforms: one figure line")
    assert waveforms.figure("yosys done\nlogic_mw = 0.1875\n", "logic_mw") == pytest.approx(0.1875)
    for text in ("", "logic_mw = fast\n", "logic_mw = 0.1\nlogic_mw = 0.2\n", "logic_uw = 190\n",
                 "logic_mw = nan\n"):
        with pytest.raises(ValueError):
            waveforms.figure(text, "logic_mw")


def test_crossings_in_each_direction():
    print("waveforms: crossings of a triangle")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert waveforms.crossings(time, signal, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert waveforms.crossings(time, signal, 0.25, rising=False) == pytest.approx([1.75, 3.75])
    assert len(waveforms.crossings(time, signal, 2.0, rising=True)) == 0


def test_wrdata_table(tmp_path):
    print("waveforms: wrdata table, good and garbled")
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-9 0.3 0.4\n")
    waves = waveforms.read_waveforms(path)
    assert waves["v(b)"] == pytest.approx([0.2, 0.4])
    for text in ("", "v(a) time\n0 1\n", "time v(a)\n", "time v(a)\n0 1\n1e-9\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            waveforms.read_waveforms(path)
