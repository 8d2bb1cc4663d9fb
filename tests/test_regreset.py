# ----------------------------------------------------------------------------
# test_regreset.py  reset test of tcr on the real and a planted register
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "regreset.py"


def unknown_outputs(rtl, work):
    run = subprocess.run([sys.executable, str(RUNNER), "--rtl", str(rtl), "--work", str(work)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    match = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    assert match, run.stdout
    return int(match.group(1))


def test_real_register_is_known_after_reset(tmp_path):
    assert unknown_outputs(ROOT / "rtl" / "tcr.sv", tmp_path) == 0


def test_missing_clear_leaves_outputs_unknown(tmp_path):
    source = (ROOT / "rtl" / "tcr.sv").read_text()
    planted = source.replace("always_ff @(posedge sck or negedge rst_n)", "always_ff @(posedge sck)")
    planted = planted.replace("always_ff @(posedge sld or negedge rst_n)", "always_ff @(posedge sld)")
    assert planted.count("always_ff @(posedge") == 2 and "negedge rst_n" not in planted
    rtl = tmp_path / "tcr.sv"
    rtl.write_text(planted)
    assert unknown_outputs(rtl, tmp_path / "work") > 0


def test_missing_testbench_output_fails(tmp_path):
    rtl = tmp_path / "tcr.sv"
    rtl.write_text("module tcr(input logic sck, sdi, sld, rst_n,\n"
                   "           output logic sdo, inj_off, mon_det, mon_bias);\n"
                   "    initial $finish;\nendmodule\n")
    run = subprocess.run([sys.executable, str(RUNNER), "--rtl", str(rtl), "--work", str(tmp_path)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "unknown_outputs" not in run.stdout
