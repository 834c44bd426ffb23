"""Calibration bench: the trim bench's closing figures are read back exactly, and a short or garbled log fails."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from cal import read_trim  # noqa: E402
from model import ModelError  # noqa: E402

LOG = """start at 27 C, 1.8 V: TC 16, FT 25, count 1946, F 32888.0 Hz
TC chosen: 17, D -15.4 Hz
tc_final = 17
ft_final = 27
f_final_hz = 31814.1787
err_range = 0
err_timeout = 0
"""


def test_trim_figures_are_read():
    print("checking the final codes, frequency and flags")
    values = read_trim(LOG)
    assert values == {"tc_final": 17, "ft_final": 27, "f_final_hz": 31814.1787, "err_range": 0, "err_timeout": 0}


@pytest.mark.parametrize("bad", [
    LOG.replace("ft_final = 27\n", ""),
    LOG + "tc_final = 18\n",
    LOG.replace("tc_final = 17", "tc_final = 17.5"),
    LOG.replace("ft_final = 27", "ft_final = 64"),
    LOG.replace("f_final_hz = 31814.1787", "f_final_hz = nan"),
    "",
])
def test_short_or_garbled_trim_logs_fail(bad):
    print("checking that a missing, repeated, fractional or out-of-range figure fails")
    with pytest.raises(ModelError):
        read_trim(bad)
