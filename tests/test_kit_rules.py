"""Kit rule measurements"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)

# Write one GDS from a JSON list of boxes in um, in the interpreter that has klayout
BUILDER = """
import json, sys
import klayout.db as kdb
description = json.loads(sys.argv[2])
layout = kdb.Layout()
layout.dbu = 0.001
for name, boxes in description["cells"].items():
    cell = layout.create_cell(name)
    for layer, datatype, x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(kdb.DBox(x0, y0, x1, y1))
for parent, child, x, y in description["instances"]:
    instance = kdb.DCellInstArray(layout.cell(child).cell_index(), kdb.DTrans(kdb.DVector(x, y)))
    layout.cell(parent).insert(instance)
layout.write(sys.argv[1])
"""


def klayout_python():
    """First interpreter that imports klayout.db: this one, then $PYTHON_EXE."""
    candidates = [sys.executable, os.environ.get("PYTHON_EXE"), shutil.which("python3")]
    for candidate in candidates:
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    pytest.fail("no interpreter with klayout.db (tried this one, $PYTHON_EXE and python3)")


@pytest.fixture(scope="module")
def python():
    return klayout_python()


def build(python, path, boxes, cell="top", extra=None, instances=()):
    """A GDS with a cell of boxes, more cells if given, and instances (parent, child, x, y)."""
    cells = {cell: [list(layer) + list(box) for layer, box in boxes]}
    cells.update(extra or {})
    description = {"cells": cells, "instances": list(instances)}
    subprocess.run([python, "-c", BUILDER, str(path), json.dumps(description)], check=True)
    return path


def run(python, *arguments):
    print(f"test_kit_rules: kit_rules.py {' '.join(str(argument) for argument in arguments)}")
    result = subprocess.run([python, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def rule_line(result, rule):
    """The printed line of one rule."""
    lines = [line for line in result.stdout.splitlines() if re.match(rf"^\S+ {re.escape(rule)} ", line)]
    assert len(lines) == 1, f"expected one {rule} line in:\n{result.stdout}"
    return lines[0]


def figure(line, word):
    """Number after 'worst distance' or 'smallest space' in a rule line."""
    match = re.search(rf"{word} ([0-9.]+) um", line)
    assert match, line
    return float(match.group(1))


# Substrate ties

def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


@pytest.mark.parametrize("far_end, expected, passes", [(20.9, 19.9, True), (21.1, 20.1, False)])
def test_far_end_of_nplus(python, tmp_path, far_end, expected, passes):
    # The near end lies 1 um from the tie, so only the far end decides
    gds = build(python, tmp_path / "strip.gds", tie(0, 0, 1, 1) + nplus(2, 0, far_end, 1))
    result = run(python, gds)
    line = rule_line(result, "LU.b")
    assert figure(line, "worst distance") == pytest.approx(expected, abs=0.015)
    assert (result.returncode == 0) == passes
    assert line.endswith("met" if passes else "violated")


def test_worst_point_between_ties(python, tmp_path):
    # Every vertex lies within 0.5 um of a tie, the middle 20.4 um from both
    boxes = tie(0, 0, 1, 1) + nplus(1.5, 0, 41.3, 1) + tie(41.8, 0, 42.8, 1)
    result = run(python, build(python, tmp_path / "middle.gds", boxes))
    assert figure(rule_line(result, "LU.b"), "worst distance") == pytest.approx(20.4, abs=0.015)
    assert result.returncode != 0


@pytest.mark.parametrize("side, expected, passes", [(38.8, 19.9, True), (39.2, 20.1, False)])
def test_worst_point_inside_ring(python, tmp_path, side, expected, passes):
    # Ties 0.5 um off every side, so the boundary is near and the centre is the worst
    ring = tie(-1.5, -1.5, -0.5, side + 1.5) + tie(side + 0.5, -1.5, side + 1.5, side + 1.5)
    ring += tie(-0.5, -1.5, side + 0.5, -0.5) + tie(-0.5, side + 0.5, side + 0.5, side + 1.5)
    result = run(python, build(python, tmp_path / "ring.gds", ring + nplus(0, 0, side, side)))
    line = rule_line(result, "LU.b")
    assert figure(line, "worst distance") == pytest.approx(expected, abs=0.015)
    centre = re.search(r"at \(([-0-9.]+), ([-0-9.]+)\) um", line)
    assert (float(centre.group(1)), float(centre.group(2))) == pytest.approx((side / 2, side / 2), abs=0.02)
    assert (result.returncode == 0) == passes


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_worst_of_two_areas(python, tmp_path, order):
    near, far = nplus(6, 0, 7, 1), nplus(-16, 0, -15, 1)
    areas = near + far if order == "near_first" else far + near
    result = run(python, build(python, tmp_path / f"{order}.gds", tie(0, 0, 1, 1) + areas))
    assert figure(rule_line(result, "LU.b"), "worst distance") == pytest.approx(16.0, abs=0.015)
    assert result.returncode == 0


def test_nwell_excludes_areas_and_ties(python, tmp_path):
    # N+ in the well is an n-tap, and a pSD active in the well is no substrate tie
    boxes = tie(0, 0, 1, 1) + nplus(2, 0, 3, 1) + nplus(40, 0, 41, 1) + tie(18, 0, 19, 1)
    boxes += [(NWELL, (39, -1, 42, 2)), (NWELL, (17, -1, 20, 2))]
    result = run(python, build(python, tmp_path / "well.gds", boxes))
    assert figure(rule_line(result, "LU.b"), "worst distance") == pytest.approx(2.0, abs=0.015)
    assert result.returncode == 0


def test_areas_in_placed_cells(python, tmp_path):
    # A transistor cell placed twice, 12 and 25 um right of the tie
    device = [list(ACTIV) + [0, 0, 1, 1]]
    gds = build(python, tmp_path / "placed.gds", tie(0, 0, 1, 1), extra={"device": device},
                instances=[("top", "device", 12, 0), ("top", "device", 25, 0)])
    result = run(python, gds)
    assert figure(rule_line(result, "LU.b"), "worst distance") == pytest.approx(25.0, abs=0.015)
    assert result.returncode != 0


def test_nplus_without_tie(python, tmp_path):
    result = run(python, build(python, tmp_path / "untied.gds", nplus(0, 0, 1, 1)))
    assert "no substrate tie" in rule_line(result, "LU.b")
    assert result.returncode != 0


def test_nothing_to_measure(python, tmp_path):
    result = run(python, build(python, tmp_path / "metal.gds", [(METAL1, (0, 0, 0.16, 5))]))
    assert "nothing to measure" in rule_line(result, "LU.b")
    assert "nothing to measure" in rule_line(result, "M1.e")
    assert "nothing to measure" in rule_line(result, "TM2.bR")
    assert result.returncode == 0


# Wide-line spacing

def pair(layer, width, length, space, neighbour=0.16):
    """A wide line and a narrow neighbour on its right over the same run."""
    return [(layer, (0, 0, width, length)), (layer, (width + space, 0, width + space + neighbour, length))]


@pytest.mark.parametrize("space, passes", [(0.23, True), (0.21, False)])
def test_metal1_wide_line(python, tmp_path, space, passes):
    result = run(python, build(python, tmp_path / "m1.gds", pair(METAL1, 0.31, 2, space)))
    line = rule_line(result, "M1.e")
    assert figure(line, "smallest space") == pytest.approx(space, abs=1e-3)
    location = re.search(r"at \(([-0-9.]+), ([-0-9.]+)\) um", line)
    assert (float(location.group(1)), float(location.group(2))) == pytest.approx((0.31 + space / 2, 1.0), abs=0.01)
    assert (result.returncode == 0) == passes


def test_metal1_narrow_line_and_short_run(python, tmp_path):
    # A 0.29 um line is not wide, and a 0.9 um run is not long
    narrow = run(python, build(python, tmp_path / "narrow.gds", pair(METAL1, 0.29, 2, 0.21)))
    assert "nothing to measure" in rule_line(narrow, "M1.e")
    assert narrow.returncode == 0
    short = run(python, build(python, tmp_path / "short.gds", pair(METAL1, 0.31, 0.9, 0.21)))
    assert "no space under" in rule_line(short, "M1.e")
    assert short.returncode == 0


@pytest.mark.parametrize("space, passes", [(0.61, True), (0.59, False)])
def test_metal1_very_wide_line(python, tmp_path, space, passes):
    result = run(python, build(python, tmp_path / "m1f.gds", pair(METAL1, 10.5, 12, space)))
    assert figure(rule_line(result, "M1.f"), "smallest space") == pytest.approx(space, abs=1e-3)
    assert rule_line(result, "M1.e").endswith("met")
    assert (result.returncode == 0) == passes


@pytest.mark.parametrize("space, passes", [(0.24, True), (0.23, False)])
def test_metal3(python, tmp_path, space, passes):
    result = run(python, build(python, tmp_path / "m3.gds", pair(METAL3, 0.4, 2, space, neighbour=0.2)))
    assert figure(rule_line(result, "M3.e"), "smallest space") == pytest.approx(space, abs=1e-3)
    assert "nothing to measure" in rule_line(result, "M2.e")
    assert (result.returncode == 0) == passes


@pytest.mark.parametrize("space, passes", [(5.1, True), (4.9, False)])
def test_topmetal2(python, tmp_path, space, passes):
    result = run(python, build(python, tmp_path / "tm2.gds", pair(TOPMETAL2, 5.5, 60, space, neighbour=2)))
    assert figure(rule_line(result, "TM2.bR"), "smallest space") == pytest.approx(space, abs=1e-3)
    assert (result.returncode == 0) == passes


@pytest.mark.parametrize("left, right", [(0.25, 0.21), (0.21, 0.25)])
def test_worst_of_two_spaces(python, tmp_path, left, right):
    boxes = [(METAL1, (0, 0, 0.31, 2)), (METAL1, (0.31 + right, 0, 0.47 + right, 2)),
             (METAL1, (-left - 0.16, 0, -left, 2))]
    result = run(python, build(python, tmp_path / "sides.gds", boxes))
    assert figure(rule_line(result, "M1.e"), "smallest space") == pytest.approx(0.21, abs=1e-3)
    assert result.returncode != 0


# Inputs that cannot be measured

def test_missing_file(python, tmp_path):
    result = run(python, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stdout


def test_garbled_file(python, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    result = run(python, garbled)
    assert result.returncode != 0
    assert "unreadable" in result.stdout


def test_truncated_file(python, tmp_path):
    whole = build(python, tmp_path / "whole.gds", tie(0, 0, 1, 1) + nplus(2, 0, 3, 1))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole.read_bytes()[:100])
    assert run(python, truncated).returncode != 0


def test_empty_cell(python, tmp_path):
    result = run(python, build(python, tmp_path / "empty.gds", []))
    assert result.returncode != 0
    assert "holds no shapes" in result.stdout


def test_two_top_cells(python, tmp_path):
    gds = build(python, tmp_path / "two.gds", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1),
                extra={"other": [[8, 0, 0, 0, 1, 1]]})
    assert run(python, gds).returncode != 0
    named = run(python, gds, "--cell", "top")
    assert named.returncode == 0
    assert figure(rule_line(named, "LU.b"), "worst distance") == pytest.approx(3.0, abs=0.015)


def test_one_bad_layout_among_good(python, tmp_path):
    good = build(python, tmp_path / "good.gds", tie(0, 0, 1, 1) + nplus(2, 0, 3, 1))
    result = run(python, good, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "top LU.b worst distance" in result.stdout


# Layer numbers

def test_layers_match_kit_map(python):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    properties = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    drawings = re.findall(r"<name>([^<]+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>", properties.read_text())
    kit = {name: f"{layer}/{datatype}" for name, layer, datatype in drawings}
    listing = ("import json, sys; sys.path.insert(0, 'layout'); import kit_rules as k; "
               "print(json.dumps({'Activ': k.ACTIV, 'pSD': k.PSD, 'NWell': k.NWELL, **k.METALS}))")
    script = json.loads(subprocess.run([python, "-c", listing], cwd=ROOT, capture_output=True, text=True,
                                       check=True).stdout)
    assert len(script) == 9
    for name, (layer, datatype) in script.items():
        print(f"test_kit_rules: {name} {layer}/{datatype}, kit {kit.get(name)}")
        assert kit.get(name) == f"{layer}/{datatype}", name
