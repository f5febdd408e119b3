"""Comparator offset margin"""
import pytest

import offset_margin as margin

NETLIST = """* sar_comparator
.subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS
XMT TAIL CLKB VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP1 DP INP TAIL VDD sg13_lv_pmos w=1.625u l=0.13u as=0.309p ad=0.309p ps=2.005u pd=2.005u
XMLIP SP DP VSS VSS sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched
.ends
"""


def test_mismatch_kept_on_the_group_alone():
    print("offset_margin: mm_ok=0 on every MOS outside the group, comments kept")
    text = margin.keep_mismatch(NETLIST, margin.GROUPS["pair"])
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "mm_ok" not in lines["XMIP1"]
    assert lines["XMT"].endswith("mm_ok=0")
    assert lines["XMLIP"].endswith("mm_ok=0 $ matched")


def test_group_that_keeps_or_clears_nothing_fails():
    print("offset_margin: a pattern that matches no device, or every device, must fail")
    with pytest.raises(ValueError):
        margin.keep_mismatch(NETLIST, r"XNONE")
    with pytest.raises(ValueError):
        margin.keep_mismatch(NETLIST, r"XM\w+")


def test_offsets_sorted_by_common_mode():
    print("offset_margin: offsets read from the figure names, -50 mV last")
    sample = {"offset_cm_m50mv_mv": 3.0, "offset_cm_500mv_mv": 1.0, "offset_cm_50mv_mv": 2.0,
              "offset_change_mv": 1.0}
    assert margin.offsets_by_cm(sample) == [(500, 1.0), (50, 2.0), (-50, 3.0)]


def test_summary_in_both_orders():
    print("offset_margin: rms and worst sample whichever order the samples come in")
    found = {1: {"offset_change_mv": 0.3}, 2: {"offset_change_mv": 0.4}}
    rms, worst, change = margin.summary(found)
    assert rms == pytest.approx(0.35355, rel=1e-4)
    assert (worst, change) == (2, 0.4)
    swapped = {1: {"offset_change_mv": 0.4}, 2: {"offset_change_mv": 0.3}}
    assert margin.summary(swapped)[1:] == (1, 0.4)
    with pytest.raises(ValueError):
        margin.summary({})
