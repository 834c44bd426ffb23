"""Drift bench: reading a run's frequency, and refusing to run outside signoff."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import drift  # noqa: E402


def test_reads_the_one_frequency():
    log = "Doing analysis at TEMP = 0.000000\nt1 = 4.0e-03\nf_hz               =  3.212345e+04\n"
    assert drift.frequency(log) == pytest.approx(32123.45)


@pytest.mark.parametrize("log", [
    "",
    "f_hz = 3.2e4\nf_hz = 3.3e4\n",
    "f_hz = -3.2e4\n",
    "f_hz = 0\n",
    "Error: measure  t2  when(WHEN) : out of interval\nf_hz = 3.2e4\n",
    "meas tran t2 when v(clk)=0.9 rise=41 failed!\n",
    "f_hz = garbled\n",
    "Timestep too small; initial timepoint\n",
])
def test_a_broken_run_fails(log):
    with pytest.raises(drift.RunError):
        drift.frequency(log)


def test_refuses_to_run_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert drift.main([]) == 1
    assert "not set" in capsys.readouterr().err
