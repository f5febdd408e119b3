"""Converter cases"""
import pathlib
import subprocess

import pytest

import converter_cases as cases
import converter_run

ROOT = pathlib.Path(__file__).resolve().parents[1]


def case_named(name):
    return next(case for case in cases.CASES if case.name == name)


def test_midscale_accepts_only_the_two_centre_codes():
    print("converter_cases: midscale words")
    assert cases.midscale_misses([511, 512, 512, 511]) == []
    assert cases.midscale_misses([511, 513, 510, 512, 0]) == [513, 510, 0]
    with pytest.raises(ValueError):
        cases.midscale_misses([])


def test_first_code_error_in_both_directions():
    print("converter_cases: first word against the settled words")
    assert cases.first_code_error([700, 1000, 1000, 1001]) == pytest.approx((300, 1000, 1))
    assert cases.first_code_error([1000, 700, 700, 700]) == pytest.approx((300, 700, 0))
    assert cases.first_code_error([1001, 1000, 1000, 1000]) == pytest.approx((1, 1000, 0))
    assert cases.first_code_error([1000, 990, 1000, 1000]) == pytest.approx((0, 1000, 10))


@pytest.mark.parametrize("codes", [[1000, 1000], [1000], []])
def test_first_code_error_rejects_short_runs(codes):
    print("converter_cases: first word with too few references")
    with pytest.raises(ValueError):
        cases.first_code_error(codes)


def test_judge_against_the_limit():
    print("converter_cases: judge the figures")
    levels = case_named("common_mode_042_tt")
    assert cases.judge(levels, {"code_error_lsb": 0.66}) == [("code_error_lsb", 0.66, True)]
    assert cases.judge(levels, {"code_error_lsb": 3.0}) == [("code_error_lsb", 3.0, True)]
    assert cases.judge(levels, {"code_error_lsb": 6.0}) == [("code_error_lsb", 6.0, False)]
    reset = case_named("reset_ss_hot")
    assert [passed for _, _, passed in cases.judge(
        reset, {"first_code_error_lsb": 2, "settled_spread_lsb": 0, "settled_code_offset_lsb": 0})] == [
        False, True, True]
    assert [passed for _, _, passed in cases.judge(
        reset, {"first_code_error_lsb": 0, "settled_spread_lsb": 4, "settled_code_offset_lsb": 5})] == [
        True, False, False]
    with pytest.raises(ValueError):
        cases.judge(reset, {"first_code_error_lsb": 0})
    with pytest.raises(ValueError):
        cases.judge(levels, {"first_code_error_lsb": 0})
    with pytest.raises(ValueError):
        cases.judge(levels, {"code_error_lsb": float("nan")})


def test_code_window_of_the_top_level():
    print("converter_cases: ideal codes of a level")
    low, high = cases.code_window(cases.NEAR_FULL_SCALE)
    assert low == pytest.approx(511.5 + 0.83714 * 1024 / 1.8)
    assert high == pytest.approx(511.5 + 0.83714 * 1024 / 1.746)
    low, high = cases.code_window(-cases.NEAR_FULL_SCALE)
    assert low == pytest.approx(511.5 - 0.83714 * 1024 / 1.746)
    assert high == pytest.approx(511.5 - 0.83714 * 1024 / 1.8)
    assert cases.window_offset(1000, (987.7, 1002.4)) == 0
    assert cases.window_offset(1005.4, (987.7, 1002.4)) == pytest.approx(3.0)
    assert cases.window_offset(980.7, (987.7, 1002.4)) == pytest.approx(7.0)


def test_harness_sets_the_common_mode(tmp_path):
    print("converter_cases: testbench at another common mode")
    text = cases.harness(ROOT, 0.42)
    assert "V = 0.42 + v(level) / 2" in text
    assert "V = 0.42 - v(level) / 2" in text
    assert "0.45 + v(level)" not in text
    assert "$ROOT" not in text

    # A testbench without the empty boost nodes cannot run the reset case
    (tmp_path / "benches").mkdir()
    original = (ROOT / "benches" / "converter.inc").read_text()
    stripped = "\n".join(line for line in original.splitlines() if not line.startswith(".ic "))
    (tmp_path / "benches" / "converter.inc").write_text(stripped)
    with pytest.raises(ValueError):
        cases.harness(tmp_path, 0.45)
    (tmp_path / "benches" / "converter.inc").write_text(original.replace("0.45 + v(level)", "0.4 + v(level)"))
    with pytest.raises(ValueError):
        cases.harness(tmp_path, 0.42)


def test_fast_levels_come_from_the_fast_deck(tmp_path):
    print("converter_cases: levels of the fast-mode deck")
    source, tran = cases.fast_levels(ROOT)
    assert source.startswith("VLEVEL level 0 PWL(0 -0.83714")
    assert source.rstrip().endswith("0.83714)")
    assert cases.transient_stop(tran) == pytest.approx(1.68e-6)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "dc_levels_fast.sp").write_text("title\n.tran 20p 100n\n.end\n")
    with pytest.raises(ValueError):
        cases.fast_levels(tmp_path)


def test_transient_stop():
    print("converter_cases: transient stop time")
    assert cases.transient_stop(".tran 20p 564.17n") == pytest.approx(564.17e-9)
    for line in (".tran 20p", ".tran 20p 1.68u", "tran 20p 100n"):
        with pytest.raises(ValueError):
            cases.transient_stop(line)


def test_transient_stop_with_maximum_step():
    print("converter_cases: transient stop time with start and maximum step")
    assert cases.transient_stop(".tran 20p 1680n 0 100p") == pytest.approx(1.68e-6)
    assert cases.transient_stop(".TRAN 20p 6480n 0n 0.25n") == pytest.approx(6.48e-6)
    assert cases.transient_stop(".tran 20p  1680n   0   1e-10 ") == pytest.approx(1.68e-6)
    for line in (".tran 20p 1680n 0", ".tran 20p 1680n 0 100p 5n", ".tran 20p 1.68u 0 100p",
                 ".tran 20p 1680n 0 -100p"):
        with pytest.raises(ValueError):
            cases.transient_stop(line)


def test_level_cases_take_the_fast_deck_step(tmp_path):
    print("converter_cases: level cases follow the fast deck's transient line")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "dc_levels_fast.sp").write_text(
        "title\nVLEVEL level 0 PWL(0 -0.5\n+ 100n 0.5)\n.tran 20p 1680n 0 100p\n.end\n")
    source, tran, stop = cases.stimulus(case_named("common_mode_042_tt"), root=tmp_path)
    assert source.endswith("+ 100n 0.5)")
    assert tran == ".tran 20p 1680n 0 100p"
    assert stop == pytest.approx(1.68e-6)

    # Cases with a constant level keep their own 20 ps line
    for name in ("midscale_tt", "reset_ss_hot"):
        _, tran, stop = cases.stimulus(case_named(name), root=tmp_path)
        assert tran == f".tran 20p {stop * 1e9:.2f}n"


def test_case_stimulus():
    print("converter_cases: stimulus of each case")
    _, tran, stop = cases.stimulus(case_named("reset_ff_hot"))
    assert stop == pytest.approx(converter_run.FIRST_TRACK_EDGE + 5 * cases.FRAME + 10e-9)
    source, _, _ = cases.stimulus(case_named("midscale_tt"))
    assert source == "VLEVEL level 0 0.0"
    deck = cases.deck(case_named("reset_ss_hot"), "header.spice", "cells.spice", "bench.inc", "logic.so")
    assert "VLEVEL level 0 0.83714" in deck
    assert "set num_threads=1" in deck


def test_case_config_lists_every_case_and_cell(tmp_path):
    print("converter_cases: configuration of the cases")
    path = cases.case_config(tmp_path)
    text = path.read_text()
    assert text.startswith('include = "signoff/telemetry_sar.toml"')
    for case in cases.CASES:
        assert f"--case {case.name}\"" in text
    assert text.count('"sar_comparator"') == len(cases.CASES)
    bare = ROOT / "build" / "converter_cases" / "bare.toml"
    bare.parent.mkdir(parents=True, exist_ok=True)
    bare.write_text('include = "signoff/telemetry_sar.limits.toml"\n')
    try:
        with pytest.raises(ValueError):
            cases.case_config(tmp_path, config=bare)
    finally:
        bare.unlink()


def test_mismatch_cases_carry_a_sampled_row(tmp_path):
    print("converter_cases: mismatch cases get a row with samples at their own corner")
    text = cases.case_config(tmp_path).read_text()
    mismatch = [case for case in cases.CASES if case.samples]
    assert {case.corner for case in mismatch} == {"tt", "ss_cold", "ff_hot"}
    for case in mismatch:
        assert f'figure = "{case.name}.code_error_lsb"' in text
        assert f'corners = ["{case.corner}"]' in text
    assert text.count("samples = 3") == len(mismatch)


def test_mismatch_records_are_kept_apart_by_seed():
    print("converter_cases: one figure file per mismatch sample")
    case = case_named("mismatch_ff_hot")
    assert cases.record_path(case, "2") != cases.record_path(case, "3")
    assert cases.record_path(case_named("midscale_tt")).name == "midscale_tt.figures"
    with pytest.raises(ValueError):
        cases.record_path(case)


def test_block_runs_start_at_lower_priority(tmp_path, monkeypatch):
    print("a block run is started through nice, a converter run is not")
    commands = []

    def run(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(converter_run.subprocess, "run", run)
    deck = tmp_path / "stage_1.sp"
    deck.write_text("stage_1\n.end\n")
    converter_run.run_ngspice(deck, "stage 1", niceness=converter_run.BLOCK_RUN_NICENESS)
    converter_run.run_ngspice(deck, "levels")
    assert commands == [["nice", "-n", str(converter_run.BLOCK_RUN_NICENESS), "ngspice", "-b", "stage_1.sp"],
                        ["ngspice", "-b", "stage_1.sp"]]
