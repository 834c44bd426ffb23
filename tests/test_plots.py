"""Plot inputs: the ring bench's lines are read back exactly, and a log without them fails."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402


def test_ring_lines_are_read_by_temperature():
    text = ("noise\nring t=0 vring=0.50 f_khz=16.1357 i_na=4.04921 ceq_pf=0.501894\n"
            "ring t=70 vring=0.45 f_khz=35.9685 i_na=8.98603 ceq_pf=0.555179\n"
            "ring t=0 vring=0.55 f_khz=35.9437 i_na=10.1331 ceq_pf=0.512575\n")
    points = plots.ring_points(text)
    assert sorted(points) == [0.0, 70.0]
    assert points[0.0] == [(0.50, 16.1357, 0.501894), (0.55, 35.9437, 0.512575)]
    assert points[70.0] == [(0.45, 35.9685, 0.555179)]


@pytest.mark.parametrize("text", ["", "ring t=0 vring=0.45 f_khz= i_na= ceq_pf=\n", "f_khz = 32\n"])
def test_a_log_without_ring_lines_fails(text):
    with pytest.raises(ValueError):
        plots.ring_points(text)


DRIFT_LOG = ("f_0c_khz = 31.9\nsettle_0c_ms = 1\nf_17p5c_khz = 32.1\nf_35c_khz = 32.2\nf_52p5c_khz = 32.1\n"
             "f_70c_khz = 31.8\ntc_code = 17\nft_code = 27\ndrift_ppm_c = 180.5\n")


def test_trim_points_are_read_in_order():
    print("checking the drift bench's five points, codes and drift")
    points, tc, ft, drift = plots.trim_points(DRIFT_LOG)
    assert points == [(0.0, 31.9), (17.5, 32.1), (35.0, 32.2), (52.5, 32.1), (70.0, 31.8)]
    assert (tc, ft, drift) == (17, 27, 180.5)


def test_trim_and_supply_logs_missing_a_figure_fail(tmp_path):
    print("checking that a log without a point or without the high range, a bad pair and no pair fail")
    with pytest.raises(ValueError):
        plots.trim_points(DRIFT_LOG.replace("f_35c_khz = 32.2\n", ""))
    log = tmp_path / "line.log"
    log.write_text("f_162_khz = 32.0\nline_ppm_v = 900\n")
    assert plots.main(["supply", str(tmp_path / "s.png"), f"tt={log}"]) == 1
    assert plots.main(["supply", str(tmp_path / "s.png"), str(log)]) == 1
    assert plots.main(["trim", str(tmp_path / "t.png")]) == 1
    log.write_text("f_162_khz = 32.0\nf_198_khz = 32.1\nline_ppm_v = 900\n")
    assert plots.main(["supply", str(tmp_path / "s.png"), f"tt={log}"]) == 1
    log.write_text("f_162_khz = 32.0\nf_198_khz = 32.1\nline_ppm_v = 900\n"
                   "f_high_162_khz = 128.0\nf_high_198_khz = 128.1\nline_high_ppm_v = 2200\n")
    assert plots.main(["supply", str(tmp_path / "s.png"), f"tt={log}"]) == 0
