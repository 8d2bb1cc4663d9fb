# ----------------------------------------------------------------------------
# test_merge_fingers.py  parallel fingers of an extraction merged
# ----------------------------------------------------------------------------

import pathlib
import random
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import NetlistError, merge  # noqa: E402

CASES = ROOT / "tests" / "cases"
CASE = CASES / "fingers.spice"


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.startswith("X")}


def params(fields):
    return dict(item.split("=", 1) for item in fields if "=" in item)


def test_parallel_fingers_add_up():
    merged, count = merge(CASE.read_text())
    found = instances(merged)
    assert count == 3
    assert set(found) == {"X0", "X3", "X4", "X5"}

    # X1 lies reversed, so its source side adds to X0's drain side
    device = params(found["X0"])
    assert device["w"] == "20u" and device["ng"] == "3"
    assert device["ad"] == "7p" and device["as"] == "7p"
    assert device["pd"] == "20u" and device["ps"] == "22u"
    assert device["pre_layout"] == "0"


def test_other_gate_length_and_passives_kept():
    merged, _ = merge(CASE.read_text())
    found = instances(merged)
    assert params(found["X3"])["w"] == "8u"
    assert params(found["X4"])["l"] == "1u"
    assert found["X5"][:4] == ["X5", "A", "B", "VSS"]
    assert "Cw0 A VSS 1.5e-15" in merged


def test_garbled_parameter_fails():
    text = CASE.read_text().replace("w=8u l=0.45u pre_layout=0\nX1", "w=8u l=0.45u junk\nX1")
    with pytest.raises(NetlistError):
        merge(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_names_taken_from_schematic():
    schematic = (CASES / "fingers_schematic.spice").read_text()
    merged, _ = merge(CASE.read_text(), schematic)
    found = instances(merged)

    # X4 has another length, so it keeps its extracted name and follows
    assert list(found) == ["Xmain", "Xother", "X4", "X5"]
    assert params(found["Xmain"])["w"] == "20u"


# ----------------------------------------------------------------------------
# Order of the schematic
# ----------------------------------------------------------------------------

ORDER_CASE = CASES / "order_extracted.spice"
ORDER_SCHEMATIC = CASES / "order_schematic.spice"
SCHEMATIC_ORDER = ["Xrd_a", "Xrd_b", "Xre_a", "Xre_b", "Xin_a", "Xin_b", "Xtail",
                   "Xsense_1", "Xsense_2", "Xcout", "Xdummy", "X8"]


def reordered(text, order):
    """The netlist with its body lines as listed, reversed or shuffled."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt")) + 1
    end = next(i for i, line in enumerate(lines) if line.startswith(".ends"))
    body = lines[start:end]
    if order == "reversed":
        body.reverse()
    elif order != "listed":
        random.Random(order).shuffle(body)
    return "\n".join(lines[:start] + body + lines[end:]) + "\n"


@pytest.mark.parametrize("order", ["listed", "reversed", *range(1, 11)])
def test_order_follows_schematic(order):
    text = reordered(ORDER_CASE.read_text(), order)
    merged, count = merge(text, ORDER_SCHEMATIC.read_text())
    found = instances(merged)
    assert count == 3
    assert list(found) == SCHEMATIC_ORDER

    # the load chains are told apart by their unnamed middle nets
    assert set(found["Xre_a"][1:3]) == {"net_n3_5_20", "OUTA"}
    assert set(found["Xrd_a"][1:3]) == {"VDD", "net_n3_5_20"}
    assert set(found["Xrd_b"][1:3]) == {"VDD", "net_3_5_20"}

    # sense halves in series from OUTA, sizes and fingers as merged
    assert "OUTA" in found["Xsense_1"][1:3] and "OUTB" in found["Xsense_2"][1:3]
    assert params(found["Xin_a"])["w"] == "8u" and params(found["Xin_a"])["ng"] == "2"
    assert "C0 OUTA VSS 1.2e-15" in merged and "C1 net_3_5_20 VSS 0.4e-15" in merged


def test_order_without_schematic_is_extraction_order():
    merged, _ = merge(ORDER_CASE.read_text())
    assert list(instances(merged))[:4] == ["X0", "X1", "X2", "X3"]


def test_unmatched_device_keeps_extraction_place_after_schematic():
    schematic = ORDER_SCHEMATIC.read_text().replace("Xcout   OUTA", "Xcout   OUTB")
    merged, _ = merge(ORDER_CASE.read_text(), schematic)
    found = list(instances(merged))
    assert "Xcout" not in found
    assert found[-2:] == ["X6", "X8"]


# ----------------------------------------------------------------------------
# Divider taps and parallel halves
# ----------------------------------------------------------------------------

TAPS_CASE = CASES / "taps_extracted.spice"
TAPS_SCHEMATIC = CASES / "taps_schematic.spice"
TAPS_ORDER = ["Xr1_1", "Xr1_2", "Xr2_1", "Xr2_2", "Xr3_1", "Xr3_2", "Xr4_1", "Xr4_2",
              "Xcd_1", "Xcd_2", "Xcr", "Xm"]


def ends(fields):
    return set(fields[1:3])


@pytest.mark.parametrize("order", ["listed", "reversed", *range(1, 11)])
def test_divider_taps_and_halves_follow_schematic(order):
    text = reordered(TAPS_CASE.read_text(), order)
    merged, _ = merge(text, TAPS_SCHEMATIC.read_text())
    found = instances(merged)
    assert list(found) == TAPS_ORDER

    # the unnamed taps split the chain at the schematic's lengths
    assert ends(found["Xr1_1"]) == {"VDD", "net_1"}
    assert ends(found["Xr1_2"]) == {"net_1", "net_2"}
    assert ends(found["Xr2_1"]) == {"net_2", "net_3"}
    assert ends(found["Xr2_2"]) == {"net_3", "REF"}
    assert ends(found["Xr4_2"]) == {"net_6", "VSS"}
    assert params(found["Xcd_1"])["w"] == "7u" and params(found["Xcd_2"])["w"] == "7u"
    assert "C0 net_2 VSS 0.3e-15" in merged


def test_halves_of_another_area_stay_unmatched():
    schematic = TAPS_SCHEMATIC.read_text().replace("w=9.9u  l=9.9u", "w=12u  l=12u")
    found = list(instances(merge(TAPS_CASE.read_text(), schematic)[0]))
    assert "Xcd_1" not in found
    assert found[-2:] == ["X8", "X10"]
