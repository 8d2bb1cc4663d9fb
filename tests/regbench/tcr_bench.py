# ----------------------------------------------------------------------------
# tcr_bench.py  cocotb bench of tcr and the mixer model
# ----------------------------------------------------------------------------

import json
import os
import pathlib

import cocotb
from cocotb.triggers import Timer
from cocotb.types import Logic

from reference import MODE_NAMES, TcrReference

# ----------------------------------------------------------------------------
# serial timing, tester SCK of 10 MHz
# ----------------------------------------------------------------------------

PERIOD_NS = 100
SETUP_NS  = 20
HOLD_NS   = 20
SLD_NS    = 50
GAP_NS    = 2000
SAMPLE_NS = 10

# ----------------------------------------------------------------------------
# model limits at typical
# ----------------------------------------------------------------------------

OFF_MAX_DB  = 0.5
ON_MIN_DB   = 10.0
P_DBM       = -25.0
PARAMS_PATH = "tests/cases/model/params_tt.json"

OUTPUTS = ("inj_off", "mon_det", "mon_bias")


class Checker:
    def __init__(self, dut):
        self.dut = dut
        self.log = dut._log
        self.checks = []
        self.modes_checked = set()

    def expect(self, name, seen, wanted):
        passed = seen == wanted
        self.checks.append({"name": name, "seen": seen, "wanted": wanted, "passed": passed})
        if not passed:
            self.log.error("%s: %s, expected %s", name, seen, wanted)
        return passed

    def pins(self, reference, step):
        if reference.sdo is not None:
            self.expect(f"{step}: sdo", str(self.dut.sdo.value), str(reference.sdo))
        if reference.outputs is not None:
            for name, wanted in reference.outputs.items():
                self.expect(f"{step}: {name}", str(getattr(self.dut, name).value), str(wanted))


# ----------------------------------------------------------------------------
# serial port
# ----------------------------------------------------------------------------

async def shift_bit(dut, reference, checker, bit, step):
    # SDI is X outside its setup and hold window, so a flop that samples
    # at any other moment takes X and the check fails.
    dut.sdi.value = Logic("X")
    await Timer(PERIOD_NS // 2 - SETUP_NS, "ns")
    dut.sdi.value = bit
    await Timer(SETUP_NS, "ns")
    dut.sck.value = 1
    reference.clock(bit)
    await Timer(HOLD_NS, "ns")
    checker.pins(reference, step)
    dut.sdi.value = Logic("X")
    await Timer(PERIOD_NS // 2 - HOLD_NS, "ns")
    dut.sck.value = 0


async def strobe_load(dut, reference, checker, step):
    await Timer(PERIOD_NS // 2, "ns")
    dut.sld.value = 1
    reference.load()
    await Timer(SLD_NS, "ns")
    dut.sld.value = 0
    await Timer(SAMPLE_NS, "ns")
    checker.pins(reference, step)


async def load_code(dut, reference, checker, code, step, sck_stopped=False):
    for position in (1, 0):
        await shift_bit(dut, reference, checker, (code >> position) & 1, f"{step}, bit {position}")
    if sck_stopped:
        dut.sdi.value = 0
        await Timer(GAP_NS, "ns")
        dut.sdi.value = Logic("X")
    await strobe_load(dut, reference, checker, f"{step}, load")
    dut.sdi.value = 0
    checker.modes_checked.add(code)


# ----------------------------------------------------------------------------
# mixer model in the decoded mode
# ----------------------------------------------------------------------------

def model_entry():
    try:
        import paua.model as model
    except ModuleNotFoundError as error:
        if error.name not in ("paua.model", "paua"):
            raise
        return None
    return model


def check_model(dut, reference, checker, model, params, step, cache):
    seen = tuple(str(getattr(dut, name).value) for name in OUTPUTS)
    expect_on = reference.injection_on
    name = f"{step}: model suppression"
    if any(level not in ("0", "1") for level in seen):
        checker.expect(name, "outputs " + "".join(seen), "known outputs")
        return
    if seen not in cache:
        flags = [level == "1" for level in seen]
        cache[seen] = float(model.mode_suppression_db(params, *flags, p_dbm=P_DBM))
    supp_db = cache[seen]
    if expect_on:
        passed = supp_db >= ON_MIN_DB
        checker.expect(name, f"{supp_db:.2f} dB", f"{supp_db:.2f} dB" if passed else f">= {ON_MIN_DB} dB")
    else:
        passed = supp_db < OFF_MAX_DB
        checker.expect(name, f"{supp_db:.2f} dB", f"{supp_db:.2f} dB" if passed else f"< {OFF_MAX_DB} dB")


# ----------------------------------------------------------------------------
# test
# ----------------------------------------------------------------------------

@cocotb.test()
async def load_every_mode(dut):
    checker = Checker(dut)
    reference = TcrReference()
    summary = {"complete": False}
    results_path = pathlib.Path(os.environ["REGBENCH_RESULTS"])

    model = model_entry()
    if model is None:
        summary["error"] = "paua.model not found"
        results_path.write_text(json.dumps(summary, indent=1))
        raise RuntimeError("paua.model not found")
    root = pathlib.Path(os.environ.get("REGBENCH_ROOT", "."))
    params = model.load_params(root / PARAMS_PATH)
    cache = {}

    # tester idle with RSTN low
    dut.sck.value = 0
    dut.sdi.value = 0
    dut.sld.value = 0
    dut.rst_n.value = 0
    await Timer(5 * PERIOD_NS, "ns")
    reference.reset()
    checker.pins(reference, "reset")
    dut.rst_n.value = 1
    await Timer(2 * PERIOD_NS, "ns")
    checker.pins(reference, "reset released")

    # every code from reset, then reloads over a non-zero state
    sequence = [
        (0b01, False, "01 from reset"),
        (0b10, False, "10 over 01"),
        (0b11, False, "11 over 10"),
        (0b00, False, "00 over 11"),
        (0b11, False, "11 over 00"),
        (0b01, False, "01 over 11"),
        (0b10, True,  "10 over 01, SCK stopped"),
        (0b00, True,  "00 over 10, SCK stopped"),
    ]
    for code, stopped, step in sequence:
        await load_code(dut, reference, checker, code, step, sck_stopped=stopped)
        check_model(dut, reference, checker, model, params, f"{step} ({MODE_NAMES[code]})", cache)

    # reset clears a loaded mode
    await load_code(dut, reference, checker, 0b11, "11 before reset")
    dut.rst_n.value = 0
    reference.reset()
    await Timer(PERIOD_NS, "ns")
    checker.pins(reference, "reset over 11")
    dut.rst_n.value = 1
    await Timer(PERIOD_NS, "ns")

    failures = sum(not check["passed"] for check in checker.checks)
    summary.update(
        complete=True,
        checks=len(checker.checks),
        failures=failures,
        modes_checked=sorted(checker.modes_checked),
        suppression_db={"".join(key): value for key, value in cache.items()},
        failed=[check for check in checker.checks if not check["passed"]],
    )
    results_path.write_text(json.dumps(summary, indent=1))
    assert failures == 0, f"{failures} of {len(checker.checks)} checks failed"
