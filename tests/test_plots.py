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
