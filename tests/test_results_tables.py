"""tools/results_tables.py: known table from a small values file; bad input fails."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "results"
TOOL = ROOT / "tools" / "results_tables.py"


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True)


def test_known_table():
    result = run(CASES / "values.csv", "--run", "case run")
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "from the case run;" in text.splitlines()[0]
    assert "     - -80.1 to -60.5 (2 samples)" in text
    assert "     - tt_1v80_27C temp=-20" in text
    block = text.split("   * - gain\n")[1].split("   * - ")[0].splitlines()
    # columns: the two corners present, then the temperature case
    assert block == ["     - dB", "     - extracted", "     - 10.44",
                     "     - 7.4", "     - "]


def test_missing_column_fails():
    result = run(CASES / "garbled.csv", "--run", "x")
    assert result.returncode == 1
    assert "expected columns" in result.stderr


def test_missing_file_fails():
    result = run(CASES / "absent.csv", "--run", "x")
    assert result.returncode == 1
