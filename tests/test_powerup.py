# ----------------------------------------------------------------------------
# test_powerup.py  mode while VDDD is absent or late
# ----------------------------------------------------------------------------

import pytest

from simrun import figure, run_bench

# INJ_OFF low means injection on; TEST open reads near 0 V through its
# 1 Mohm load.
INJ_OFF_LOW_V = 0.2
TEST_OPEN_V = 0.01
VGRF_ERROR_MV = 2.0


@pytest.mark.parametrize("vddd_on", [0, 1], ids=["vddd_absent", "vddd_late"])
def test_normal_mode_at_power_up(vddd_on):
    figures = run_bench("powerup", at=f"vddd_on={vddd_on}")
    assert figure(figures, "powerup_inj_off_max_v") < INJ_OFF_LOW_V
    assert figure(figures, "powerup_test_max_v") < TEST_OPEN_V
    assert abs(figure(figures, "powerup_vgrf_err_mv")) < VGRF_ERROR_MV
