# ----------------------------------------------------------------------------
# test_regbench_reference.py  Python reference of tcr
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

# Loaded by path, because benches/regbench.py shadows the folder's name once
# another test has put benches/ on the path.
_SPEC = importlib.util.spec_from_file_location(
    "regbench_reference", pathlib.Path(__file__).parent / "regbench" / "reference.py")
_MODULE = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(_MODULE)
TcrReference = _MODULE.TcrReference


def shifted(bits):
    reference = TcrReference()
    reference.reset()
    for bit in bits:
        reference.clock(bit)
    return reference


@pytest.mark.parametrize("code, outputs", [
    (0b00, (0, 0, 0)),
    (0b01, (1, 0, 0)),
    (0b10, (1, 1, 0)),
    (0b11, (0, 0, 1)),
])
def test_load_decodes_every_code(code, outputs):
    reference = shifted([(code >> 1) & 1, code & 1])
    reference.load()
    assert reference.mode == code
    assert tuple(reference.outputs.values()) == outputs


def test_msb_leaves_first_on_sdo():
    reference = shifted([1, 0])
    assert reference.sdo == 1
    reference.clock(0)
    assert reference.sdo == 0


def test_shift_holds_the_loaded_mode():
    reference = shifted([1, 1])
    reference.load()
    reference.clock(0)
    reference.clock(1)
    assert reference.mode == 0b11
    reference.load()
    assert reference.mode == 0b01


def test_reset_clears_both_registers():
    reference = shifted([1, 1])
    reference.load()
    reference.reset()
    assert (reference.shift, reference.mode) == (0, 0)


def test_unknown_before_reset():
    reference = TcrReference()
    reference.clock(1)
    assert reference.sdo is None and reference.outputs is None
