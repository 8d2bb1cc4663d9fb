# ----------------------------------------------------------------------------
# test_core_rules.py  LU.b and wide-metal spacing on the drawn core
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE_GDS = ROOT / "build" / "layout" / "mix_core.gds"
COUNT = re.compile(r"^(lu_b_violations|wide_space_violations|lu_b_nplus_areas"
                   r"|lu_b_substrate_ties) = (\d+)$", re.M)


def test_core_gds_meets_own_rules():
    # make layout writes the GDS; a missing file is a failure, never a skip
    assert CORE_GDS.exists(), "build/layout/mix_core.gds missing, run make"
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "rulecheck.py"), str(CORE_GDS),
         "--cell", "mix_core"], capture_output=True, text=True)
    counts = dict((name, int(value))
                  for name, value in COUNT.findall(result.stdout))
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts["lu_b_violations"] == 0
    assert counts["wide_space_violations"] == 0

    # a wrong layer map would find no N+ areas or ties and pass silently
    assert counts["lu_b_nplus_areas"] > 0
    assert counts["lu_b_substrate_ties"] > 0
