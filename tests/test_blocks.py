# ----------------------------------------------------------------------------
# test_blocks.py  IF buffer linearity against the core's
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

from simrun import figure, run_bench

# The injection cancels the sum of the core's and the buffer's IMD3, and the
# model treats the buffer as a small term, so the buffer must stay 15 dB
# below the core.
BUFFER_MARGIN_DB = 15.0


# Listed miss (signoff/pending, buffer_imd3_margin): the common-source buffer
# gives -71.7 dBc at typical against the core's -66.5 dBc. Only the assertion
# counts as the miss, so a bench that fails to run still fails, and a pass
# fails the run until the entry is removed.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss buffer_imd3_margin in signoff/pending")
def test_buffer_imd3_below_core():
    with ThreadPoolExecutor(2) as pool:
        buffer = pool.submit(run_bench, "buf_twotone")
        core = pool.submit(run_bench, "core_twotone")
    buffer_dbc = figure(buffer.result(), "buf_imd3_dbc")
    core_dbc = figure(core.result(), "core_imd3_dbc")
    print(f"buffer {buffer_dbc:.2f} dBc, core {core_dbc:.2f} dBc")
    assert buffer_dbc <= core_dbc - BUFFER_MARGIN_DB
