"""Corner crossings"""
import tomllib
from pathlib import Path

import crossings
from crossings import Bench, Crossing, Result, judge_run, summary_figures, table

MET = """comparator_delay ss_1v08_m40: tp_500mv=2.3923e-09, decision_time_ns=2.3923, decision_time_cm_15mv_ns=1.2354
row comparator_decision_time, met on the schematic: 2.392324 ns (at most 3) at ss_1v08_m40
Not a sign-off. Schematic of sar_comparator; runs in build/crossings/ss_1v08_m40/comparator_delay/spec
"""

MISSED = """comparator_delay ss_1v08_m40: decision_time_ns=3.6475
row comparator_decision_time, missed on the schematic: 3.647537 ns (at most 3) at ss_1v08_m40
"""

NGSPICE_ERROR = """sampler_sfdr ff_1v08_85: ngspice: Error: side.gate: no such variable., Error: RHS "v(xsw)" invalid
row sampler_sfdr, not measured: 1 of 1 runs gave no value: at ff_1v08_85, ngspice: Error: side.gate
"""

MISMATCH = """msb_dnl ss_1v08_m40 mismatch: dnl_lsb=-0.60526..0.1769(sigma 0.152), alpha_p=0.48315..0.4842(sigma 0.000254)
row msb_dnl_sigma, met on the schematic: 0.1523819 LSB (at most 0.3) at ss_1v08_m40, sigma of 30 samples
"""

SAMPLE_LOG = """comparator_offset: stage 6 of 6, 21 cycles
offset_cm_500mv_mv = 0.9094
offset_cm_50mv_mv = 0.5066
offset_change_mv = 0.4028
"""


def test_met_run():
    figures, rows, problem = judge_run(0, MET, "comparator_delay", "ss_1v08_m40")
    print(f"test_crossings: {figures} {rows}")
    assert problem == ""
    assert figures["decision_time_ns"] == "2.3923"
    assert figures["decision_time_cm_15mv_ns"] == "1.2354"
    assert rows == ["row comparator_decision_time, met on the schematic: 2.392324 ns (at most 3) at ss_1v08_m40"]


def test_missed_row_still_ran():
    figures, rows, problem = judge_run(1, MISSED, "comparator_delay", "ss_1v08_m40")
    assert problem == ""
    assert figures == {"decision_time_ns": "3.6475"}
    assert "missed" in rows[0]


def test_missed_row_on_an_extracted_netlist_still_ran():
    text = MISSED.replace("missed on the schematic:", "missed:")
    figures, rows, problem = judge_run(1, text, "comparator_delay", "ss_1v08_m40")
    assert problem == ""
    assert figures == {"decision_time_ns": "3.6475"}


def test_ngspice_error_could_not_run():
    figures, rows, problem = judge_run(1, NGSPICE_ERROR, "sampler_sfdr", "ff_1v08_85")
    assert problem
    assert figures == {}
    assert summary_figures(NGSPICE_ERROR, "sampler_sfdr", "ff_1v08_85") is None


def test_unexplained_failure_could_not_run():
    assert judge_run(1, MET, "comparator_delay", "ss_1v08_m40")[2]
    assert judge_run(2, "SIGNOFF ERROR: no bench dac_transitions\n", "dac_transitions", "ss_1v08_m40")[2]


def test_no_figures_could_not_run():
    assert judge_run(0, "Not a sign-off.\n", "comparator_delay", "ss_1v08_m40")[2] == "no figures printed"
    # A line of another corner or bench is not this run's
    assert judge_run(0, MET, "comparator_delay", "ff_1v08_85")[2] == "no figures printed"
    assert judge_run(0, MET, "comparator_offset", "ss_1v08_m40")[2] == "no figures printed"


def test_mismatch_summary():
    figures, _, problem = judge_run(0, MISMATCH, "msb_dnl", "ss_1v08_m40")
    assert problem == ""
    assert figures["dnl_lsb"] == "-0.60526..0.1769(sigma 0.152)"
    assert figures["alpha_p"] == "0.48315..0.4842(sigma 0.000254)"


def test_sample_figures_from_its_log():
    text = "comparator_offset ss_1v08_m40 mismatch: offset_change_mv=0.3296..0.4028(sigma 0.0518)\n"
    figures, _, problem = judge_run(0, text, "comparator_offset", "ss_1v08_m40", SAMPLE_LOG)
    assert problem == ""
    assert figures == {"offset_cm_500mv_mv": "0.9094", "offset_cm_50mv_mv": "0.5066", "offset_change_mv": "0.4028"}
    assert judge_run(0, text, "comparator_offset", "ss_1v08_m40", "")[2] == "no figures printed"


def test_config_adds_corners(tmp_path):
    path = crossings.crossing_config(tmp_path)
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    assert config["include"] == "signoff/telemetry_sar.toml"
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert len(corners) == 5
    assert corners["ss_1v08_m40"] == {"name": "ss_1v08_m40", "process": "ss", "vdd": 1.08, "temp": -40,
                                      "params": {"vref": 0.9}}
    assert corners["ff_wcs_1v2_27"]["res"] == corners["ff_wcs_1v2_27"]["cap"] == corners["ff_wcs_1v2_27"]["hbt"] == "wcs"
    assert corners["ss_bcs_1v2_27"]["process"] == "ss" and corners["ss_bcs_1v2_27"]["cap"] == "bcs"
    assert all(corner["params"] == {"vref": 0.9} for corner in corners.values())


def test_missing_bench_could_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    monkeypatch.setattr(crossings, "ROOT", Path("/"))
    monkeypatch.setattr(crossings, "CONFIG", Path("/signoff/telemetry_sar.toml"))
    result = crossings.run_one(tmp_path / "config.toml", crossings.CROSSINGS[0], Bench("absent_bench"), {"msb_dnl"})
    assert result.problem == "no such bench"
    assert "could not run" in table([result])


def test_table_rows():
    crossing = Crossing("ff_1v08_85", "ff", 1.08, 85)
    ran = Result(crossing, Bench("comparator_delay", ("decision_time_ns", "absent_ns")), crossings.ROOT / "a.log",
                 {"decision_time_ns": "1.5"}, ["row x, met | y"])
    broken = Result(crossing, Bench("sampler_sfdr"), crossings.ROOT / "build" / "b.log", problem="no figures printed")
    lines = table([ran, broken]).splitlines()
    print("\n".join(lines))
    assert lines[2] == ("| ff_1v08_85 (ff, 1.08 V, 85 C) | comparator_delay | decision_time_ns = 1.5, absent_ns not "
                        "printed | row x, met \\| y |")
    assert lines[3] == ("| ff_1v08_85 (ff, 1.08 V, 85 C) | sampler_sfdr | could not run: no figures printed, "
                        "see build/b.log | no row |")
