# ----------------------------------------------------------------------------
# test_merge_fingers.py  parallel fingers of an extraction merged
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import NetlistError, merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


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
    import merge_fingers
    names = merge_fingers.schematic_names(
        (ROOT / "tests" / "cases" / "fingers_schematic.spice").read_text())
    merged, _ = merge(CASE.read_text(), names)
    found = instances(merged)

    # X4 has another length, so it keeps its extracted name
    assert set(found) == {"Xmain", "Xother", "X4", "X5"}
    assert params(found["Xmain"])["w"] == "20u"
