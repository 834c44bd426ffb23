"""Restart bench's measure on clocks with a known dropout and restart."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import restart  # noqa: E402

PERIOD = 1 / 32e3


def write_clock(path, edges, drop_times, stop):
    """A wrdata pairs file of v(clk) (rising at edges, half-period high) and v(drop) (high between drop_times)."""
    t = np.arange(0.0, stop, 0.2e-6)
    clk = np.zeros_like(t)
    for start in edges:
        clk[(t >= start) & (t < start + PERIOD / 2)] = 1.8
    drop = np.zeros_like(t)
    for rise, fall in drop_times:
        drop[(t >= rise) & (t < fall)] = 1.8
    path.write_text("".join(f"{a:.9e} {c:g} {a:.9e} {d:g}\n" for a, c, d in zip(t, clk, drop)))


def known_case(slow_periods):
    """32 kHz to 2.5 ms, no clock while dropped to 2.8 ms, then slow_periods periods 5% long, then 32 kHz."""
    edges = list(np.arange(10e-6, 2.5e-3, PERIOD))
    t = 2.8e-3
    for _ in range(slow_periods):
        edges.append(t)
        t += 1.05 * PERIOD
    while t < 4.2e-3:
        edges.append(t)
        t += PERIOD
    return edges, 2.8e-3 + slow_periods * 1.05 * PERIOD


@pytest.mark.parametrize("slow_periods", [3, 8])
def test_restart_time_is_the_start_of_the_first_good_period(tmp_path, capsys, slow_periods):
    print(f"checking a restart after {slow_periods} long periods")
    edges, settled = known_case(slow_periods)
    write_clock(tmp_path / "restart.txt", edges, [(2.5e-3, 2.8e-3)], 4.2e-3)
    assert restart.main([str(tmp_path / "restart.txt")]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(found["restart_ms"]) == pytest.approx((settled - 2.8e-3) * 1e3, abs=PERIOD * 1e3 * 1.1)
    assert float(found["f_after_khz"]) == pytest.approx(32.0, rel=1e-3)
    assert float(found["f_before_khz"]) == pytest.approx(32.0, rel=1e-3)


def test_a_drop_that_comes_twice_or_a_missing_file_fails(tmp_path):
    edges, _ = known_case(3)
    write_clock(tmp_path / "twice.txt", edges, [(1.0e-3, 1.1e-3), (2.5e-3, 2.8e-3)], 4.2e-3)
    assert restart.main([str(tmp_path / "twice.txt")]) == 1
    assert restart.main([str(tmp_path / "none.txt")]) == 1
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "restart.py"), str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "error" in done.stderr
