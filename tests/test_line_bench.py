"""The line bench's measurements, run on an ideal clock whose frequency steps at known times."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "line.sp"


def control_block():
    text = BENCH.read_text()
    return re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)[0]


def run(tmp_path, f_khz, stop_ms=None, drift_khz_per_ms=0.0):
    """CLK as a sine between 0 and the supply, so that its VDD/2 crossings fall at whole cycles of a phase
    built from four frequencies: low range at 1.62 V, at 1.98 V, then high range at 1.98 V and at 1.62 V.
    stop_ms freezes the phase there (a stopped clock); drift_khz_per_ms ramps the last frequency."""
    f1, f2, f3, f4 = (f * 1e3 for f in f_khz)
    t1, t2, t3 = 2.5e-3, 3.8e-3, 4.45e-3
    c = f"min(time,{stop_ms}m)" if stop_ms else "time"
    k = drift_khz_per_ms * 1e6 / 2
    phase = (f"{f1}*min({c},{t1}) + {f2}*max(0,min({c},{t2})-{t1}) + {f3}*max(0,min({c},{t3})-{t2})"
             f" + {f4}*max(0,{c}-{t3}) + {k}*max(0,{c}-{t3})*max(0,{c}-{t3})")
    supply = "(1.62 + 0.36*u(time-2.55m)*u(4.5m-time))"
    deck = f"""line bench measurements on an ideal clock
bclk clk 0 v = {supply}/2*(1 + sin(2*pi*({phase})))
.tran 0.2u 5.25m 0 0.2u
{control_block()}.end
"""
    (tmp_path / "t.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
    return {name: float(value) for name, value in found.items()}, done.stdout


def line_ppm_v(f162, f198):
    return abs(f198 - f162) / ((f198 + f162) / 2) / 0.36 * 1e6


def test_known_frequencies(tmp_path):
    print("line bench: low range rising 0.1 kHz, high range falling 0.1 kHz with the supply")
    found, log = run(tmp_path, (32.0, 32.1, 127.9, 128.0))
    assert found["f_162_khz"] == pytest.approx(32.0, rel=2e-5), log
    assert found["f_198_khz"] == pytest.approx(32.1, rel=2e-5)
    assert found["f_high_198_khz"] == pytest.approx(127.9, rel=2e-5)
    assert found["f_high_162_khz"] == pytest.approx(128.0, rel=2e-5)
    assert found["line_ppm_v"] == pytest.approx(line_ppm_v(32.0, 32.1), rel=0.01)
    assert found["line_high_ppm_v"] == pytest.approx(line_ppm_v(128.0, 127.9), rel=0.01)


def test_other_signs_and_sizes(tmp_path):
    print("line bench: low range falling 0.05 kHz, high range rising 0.4 kHz: each range keeps its own figure")
    found, log = run(tmp_path, (32.05, 32.0, 128.4, 128.0))
    assert found["line_ppm_v"] == pytest.approx(line_ppm_v(32.05, 32.0), rel=0.01), log
    assert found["line_high_ppm_v"] == pytest.approx(line_ppm_v(128.0, 128.4), rel=0.01)


def test_clock_stopped_in_the_high_range(tmp_path):
    print("line bench: CLK stops at 5.0 ms, inside the last window: no high-range figure")
    found, log = run(tmp_path, (32.0, 32.1, 127.9, 128.0), stop_ms=5.0)
    assert "line_high_ppm_v" not in found, log
    assert "no high-range figure" in log
    assert found["line_ppm_v"] == pytest.approx(line_ppm_v(32.0, 32.1), rel=0.01)


def test_clock_stopped_from_the_start(tmp_path):
    print("line bench: CLK never runs: no figure at all")
    found, log = run(tmp_path, (32.0, 32.1, 127.9, 128.0), stop_ms=0.001)
    assert "line_ppm_v" not in found and "line_high_ppm_v" not in found, log
    assert "no low-range figure" in log and "no high-range figure" in log


def test_unsettled_high_range_window(tmp_path):
    print("line bench: the high range still moving 0.5 kHz a ms at 1.62 V: its halves disagree, no figure")
    found, log = run(tmp_path, (32.0, 32.1, 127.9, 128.0), drift_khz_per_ms=0.5)
    assert "line_high_ppm_v" not in found, log
    assert "line_ppm_v" in found
