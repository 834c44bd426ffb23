"""Drift bench: the string's R(FT), the FT step, and the whole trim order on a stand-in oscillator."""
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import drift  # noqa: E402
from waves import box_drift_ppm  # noqa: E402

STRING_TEXT = drift.STRING.read_text()


def test_string_resistance_follows_the_cell():
    print("checking R(FT) of drato_res against its design values")
    r0 = drift.string_resistance(0, STRING_TEXT)
    lsb = drift.string_resistance(1, STRING_TEXT) - r0
    assert r0 == pytest.approx(26.95e6, rel=0.01)
    assert lsb / r0 == pytest.approx(0.0175, rel=0.02)
    assert drift.string_resistance(63, STRING_TEXT) - r0 == pytest.approx(63 * lsb, rel=0.01)


def test_ft_step_goes_the_right_way():
    print("checking that a fast oscillator gets a longer string, and a slow one a shorter")
    # R(25) = 1.438 R(0), LSB 1.75% of R(0): 5% fast needs 1.510 R(0), FT 29.1; 5% slow needs 1.370 R(0), FT 21.1
    assert drift.ft_for(32e3 * 1.05, 25, STRING_TEXT) == 29
    assert drift.ft_for(32e3 / 1.05, 25, STRING_TEXT) == 21
    assert drift.ft_for(32e3, 25, STRING_TEXT) == 25
    assert drift.ft_for(32e3 * 3, 25, STRING_TEXT) == 63
    assert drift.ft_for(32e3 / 3, 25, STRING_TEXT) == 0


def test_garbled_string_fails():
    with pytest.raises(drift.RunError):
        drift.string_resistance(3, "* no resistors here\n")
    with pytest.raises(drift.RunError):
        drift.string_resistance(64, STRING_TEXT)


def fake_run(tmp_path, monkeypatch, **law):
    """Run the bench's main on the stand-in oscillator; return (exit code, {figure: value})."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    for name in ("header.spice", "cells.spice", "kit_tc.spice", "kit_cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setattr(drift, "KIT_TC", tmp_path / "kit_tc.spice")
    monkeypatch.setattr(drift, "KIT_CELLS", tmp_path / "kit_cells.spice")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("DRATO_TOOLS", str(ROOT / "tools"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    for key, value in law.items():
        monkeypatch.setenv(f"FAKE_{key.upper()}", str(value))
    return drift.main(["--law", "linear", "--probes", "8", "23", "--workers", "2"])


def figures(text):
    out = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and " " not in name:
            out[name] = float(value)
    return out


@pytest.mark.parametrize("best, slope", [(12.3, 40.0), (12.3, -40.0), (19.8, 25.0), (4.4, -25.0)])
def test_trim_order_on_a_known_oscillator(tmp_path, monkeypatch, capsys, best, slope):
    print(f"checking TC, FT and drift on an oscillator whose best code is {best}")
    status = fake_run(tmp_path, monkeypatch, best=best, slope=slope, curv=-0.05)
    out = capsys.readouterr().out
    assert status == 0, out + capsys.readouterr().err
    found = figures(out)
    assert found["tc_code"] == round(best)
    assert found["ft_code"] == 29  # R(FT) = 1.05 R(25): FT 29.1 on the string of LSB 1.75%
    assert abs(found["f_trim_khz"] - 32.0) < 0.01 * 32.0
    temps = (0.0, 17.5, 35.0, 52.5, 70.0)
    law = [(t, 1 + 1e-6 * (slope * (round(best) - best) * (t - 35) - 0.05 * (t - 35) ** 2)) for t in temps]
    assert found["drift_ppm_c"] == pytest.approx(box_drift_ppm(law), abs=3.0)
    assert all(0.2 < found[f"settle_{t:g}c_ms".replace(".5c", "p5c")] < 1.6 for t in temps)


def test_a_railed_code_fails(tmp_path, monkeypatch, capsys):
    assert fake_run(tmp_path, monkeypatch, best=45.0, slope=40.0, curv=0.0) == 1
    assert "railed" in capsys.readouterr().err


def test_a_point_that_never_settles_fails(tmp_path, monkeypatch, capsys):
    assert fake_run(tmp_path, monkeypatch, best=12.0, slope=40.0, curv=0.0, mode="wander", settle_ppm=0) == 1
    assert "not settled" in capsys.readouterr().err


def test_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert drift.main([]) == 1
