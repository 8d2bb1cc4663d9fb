# ----------------------------------------------------------------------------
# test_rulecheck.py  rule script on layouts with known answers
# ----------------------------------------------------------------------------

import json
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "rulecheck.py"
CASES = ROOT / "tests" / "cases" / "rulecheck"
PLACE_TOLERANCE = 0.02

# Kept apart from the script's own table, so a swapped layer there fails here.
GDS_LAYERS = {
    "Activ":       (1, 0),
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

VIOLATION = re.compile(r"^(\S+)\s+(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)$")
SUMMARY = re.compile(r"^(lu_b|wide_space)_violations = (\d+)$")


# ----------------------------------------------------------------------------
# Cases and runs
# ----------------------------------------------------------------------------

def load_case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def relayer(case, old, new):
    """Same case drawn on another metal, rule names following the layer."""
    old_rule, new_rule = rule_prefix(old), rule_prefix(new)
    moved = dict(case)
    moved["layers"] = {new if layer == old else layer: boxes
                       for layer, boxes in case["layers"].items()}
    moved["expect"] = [
        {**item,
         "layer": new if item["layer"] == old else item["layer"],
         "rule": item["rule"].replace(old_rule, new_rule, 1)}
        for item in case["expect"]]
    return moved


def rule_prefix(metal):
    return "M" + metal.removeprefix("Metal") + "."


def draw(layout, cell, layers):
    for name, boxes in layers.items():
        index = layout.layer(*GDS_LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))


def write_gds(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    draw(layout, top, case["layers"])
    for name, layers in case.get("cells", {}).items():
        draw(layout, layout.create_cell(name), layers)
    for name, x, y in case.get("instances", []):
        child = layout.cell(name).cell_index()
        top.insert(db.DCellInstArray(child, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def parse(stdout):
    found, counts = [], {}
    for line in stdout.splitlines():
        if match := VIOLATION.match(line):
            rule, layer, x, y = match.groups()
            found.append((rule, layer, float(x), float(y)))
        elif match := SUMMARY.match(line):
            counts[match.group(1)] = int(match.group(2))
    return sorted(found), counts


def check_case(case, tmp_path):
    result = run(write_gds(case, tmp_path / "case.gds"))
    found, counts = parse(result.stdout)
    expected = sorted((item["rule"], item["layer"], *item["at"])
                      for item in case["expect"])

    assert [entry[:2] for entry in found] == [entry[:2] for entry in expected], \
        result.stdout
    for (_, _, x, y), (_, _, want_x, want_y) in zip(found, expected):
        assert x == pytest.approx(want_x, abs=PLACE_TOLERANCE), result.stdout
        assert y == pytest.approx(want_y, abs=PLACE_TOLERANCE), result.stdout

    latchup = sum(1 for entry in expected if entry[0] == "LU.b")
    assert counts == {"lu_b": latchup,
                      "wide_space": len(expected) - latchup}, result.stdout
    assert result.returncode == (1 if expected else 0), result.stderr


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "lu_b_far", "lu_b_near", "lu_b_diagonal", "lu_b_false_ties", "lu_b_partial",
    "lu_b_hier"])
def test_lu_b(name, tmp_path):
    check_case(load_case(name), tmp_path)


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "wide_m1", "wide_m1_clean", "wide_tm2", "wide_tm2_clean"])
def test_wide_space(name, tmp_path):
    check_case(load_case(name), tmp_path)


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("name", ["wide_mn", "wide_mn_clean"])
def test_wide_space_upper_metals(name, metal, tmp_path):
    check_case(relayer(load_case(name), "Metal3", metal), tmp_path)


@pytest.mark.parametrize("metal",
                         ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("name", ["wide_f", "wide_f_clean"])
def test_wide_space_very_wide(name, metal, tmp_path):
    check_case(relayer(load_case(name), "Metal1", metal), tmp_path)


def test_metal1_limits_not_used_on_metal3(tmp_path):
    case = relayer(load_case("wide_m1"), "Metal1", "Metal3")
    case["expect"] = []
    check_case(case, tmp_path)


def test_metal3_limits_not_used_on_metal1(tmp_path):
    case = relayer(load_case("wide_mn"), "Metal3", "Metal1")
    case["expect"] = []
    check_case(case, tmp_path)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def assert_fails(result):
    assert result.returncode not in (0, 1), result.stdout
    assert "rulecheck:" in result.stderr
    assert not any(SUMMARY.match(line) for line in result.stdout.splitlines())


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x13\x37 not a layout \xfe\xff")
    assert_fails(run(path))


def test_garbled_after_header_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xa5" * 40)
    assert_fails(run(path))


def test_truncated_file_fails(tmp_path):
    whole = write_gds(load_case("wide_m1"), tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert_fails(run(path))


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert_fails(run(path))


def test_missing_cell_fails(tmp_path):
    path = write_gds(load_case("wide_m1"), tmp_path / "case.gds")
    assert_fails(run(path, "--cell", "NOCELL"))


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, case in (("CLEAN", "wide_m1_clean"), ("DIRTY", "wide_m1")):
        draw(layout, layout.create_cell(name), load_case(case)["layers"])
    path = tmp_path / "two.gds"
    layout.write(str(path))

    assert_fails(run(path))
    assert run(path, "--cell", "CLEAN").returncode == 0
    dirty = run(path, "--cell", "DIRTY")
    assert dirty.returncode == 1
    assert parse(dirty.stdout)[1] == {"lu_b": 0, "wide_space": 1}
