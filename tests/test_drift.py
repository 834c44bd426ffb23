"""Drift bench: the string's R(FT), the FT step, and the whole trim order on a stand-in oscillator."""
import os
import re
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
    return drift.main(["--law", "linear", "--probes", "8", "23", "--workers", "5"])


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
    # every point prints its settling; a run stops within a look of its second settled window's end
    lines = [line for line in out.splitlines() if line.startswith("point ")]
    assert len(lines) == found["runs"] and all("settled after" in line for line in lines)
    for line in lines:
        settled, ran = (float(x) for x in re.search(r"settled after ([\d.]+) ms, ran ([\d.]+) ms", line).groups())
        assert 0.6 < ran - settled < 0.7 + drift.LOOK_MS + 0.01
        assert ran < 1.6 or "resumed" not in line
    assert found["simulated_ms"] < 1.6 * found["runs"]



@pytest.mark.parametrize("slope, best_ft, best, moves", [(40.0, 0.2, 12.3, True), (-40.0, 0.2, 12.3, True), (40.0, -0.2, 12.3, False)])
def test_code_checked_at_the_final_ft(tmp_path, monkeypatch, capsys, slope, best_ft, best, moves):
    print("checking that TC is checked at the final FT and FT runs again when the code moves (T-5)")
    # a TC code moves F by one FT LSB, and the best code moves 0.2 codes an FT code: with the best code
    # rising with FT the code chosen at the first FT is one off at the final FT; falling, it is not
    status = fake_run(tmp_path, monkeypatch, best=best, slope=slope, curv=-0.05, best_ft=best_ft, tc_gain=0.0175)
    out = capsys.readouterr().out
    assert status == 0, out
    found = figures(out)
    best += best_ft * (found["ft_code"] - 25)
    assert found["tc_code"] == round(best), out
    assert ("in place of" in out) == moves
    assert abs(found["d_final_hz"]) <= found["tc_step_hz"] / 2
    # one TC step of D: 70 K x |slope| ppm/K of 32 kHz
    assert found["tc_step_hz"] == pytest.approx(70 * abs(slope) * 1e-6 * 32e3, rel=0.1)
    assert abs(found["f_trim_khz"] - 32.0) < 0.01 * 32.0


def test_code_kept_at_the_final_ft(tmp_path, monkeypatch, capsys):
    status = fake_run(tmp_path, monkeypatch, best=12.3, slope=40.0, curv=-0.05)
    out = capsys.readouterr().out
    assert status == 0, out
    assert "TC 12 kept" in out and "in place of" not in out

def test_look_times():
    print("checking the simulated times at which a point's clock is judged")
    looks = drift.look_times(0.1, 3.6)
    assert looks[0] == pytest.approx(0.7) and looks[1] == pytest.approx(0.75)
    assert looks[-2] == pytest.approx(3.55) and looks[-1] == 3.6 and len(looks) == 59
    assert drift.look_times(1.4, 4.6)[0] == pytest.approx(2.0)
    assert drift.look_times(3.5, 3.6) == [3.6]
    shifted = drift.look_times(0.1, 3.6, shift_ms=0.025)
    assert shifted[0] == pytest.approx(0.725) and shifted[1] == pytest.approx(0.775) and shifted[-1] == 3.6


def test_largest_node_voltage(tmp_path):
    print("checking the node-voltage check on a state file, and that a garbled one fails")
    state = tmp_path / "check.ic"
    state.write_text(".ic v(xbench.xdut.vring) = 0.852232\n.ic v(xbench.xdut.xres.l4a) = -2.47e+07\n.ic v(a) = 1.98\n")
    assert drift.largest_node_v(state) == pytest.approx(2.47e7)
    state.write_text(".ic v(a) = 1.98\n.ic v(b) = -0.3\n")
    assert drift.largest_node_v(state) == pytest.approx(1.98)
    state.write_text("* nothing\n")
    with pytest.raises(drift.RunError):
        drift.largest_node_v(state)
    state.write_text(".ic v(a) = nonsense\n")
    with pytest.raises(drift.RunError):
        drift.largest_node_v(state)


def test_a_false_state_starts_the_point_again(tmp_path, monkeypatch, capsys):
    print("checking that a run on a false state is started again with shifted looks, and gives the same code")
    status = fake_run(tmp_path, monkeypatch, best=12.3, slope=40.0, curv=-0.05, mode="false_once")
    out = capsys.readouterr().out
    assert status == 0, out
    assert "false state at TC 10, FT 25, 27 C: a node at 9.7e+09 V by 2 ms" in out
    assert "starting again with its looks shifted" in out
    assert figures(out)["tc_code"] == 12


def test_a_false_state_at_every_start_fails(tmp_path, monkeypatch, capsys):
    assert fake_run(tmp_path, monkeypatch, best=12.0, slope=40.0, curv=0.0, mode="false_always") == 1
    captured = capsys.readouterr()
    assert "no start left" in captured.out
    assert "landed on a false state" in captured.err


def test_a_point_resumes_from_the_nearest_temperature_then_code(tmp_path):
    print("checking which saved state a point starts from")
    bench = drift.Bench(tmp_path, {}, 1)
    for tc, ft, temp in [(16, 25, 27.0), (8, 29, 0.0), (23, 29, 0.0), (8, 29, 70.0), (23, 29, 70.0),
                         (18, 29, 27.0), (18, 29, 0.0), (18, 29, 70.0)]:
        bench.points[(tc, ft, temp)] = drift.Point(tc, ft, temp, 32e3, 0.3, 1.0, tmp_path / f"{tc}_{ft}_{temp:g}")
    assert bench.nearest_state(17, 29, 0.0).name == "18_29_0"
    assert bench.nearest_state(20, 29, 0.0).name == "18_29_0"
    assert bench.nearest_state(22, 29, 0.0).name == "23_29_0"
    assert bench.nearest_state(18, 27, 27.0).name == "18_29_27"
    assert bench.nearest_state(18, 27, 17.5).name == "18_29_27"
    assert bench.nearest_state(18, 27, 52.5).name == "18_29_70"
    # the TC code weighs before the FT code: FT 26 at TC 18 starts from TC 18, FT 29, not TC 16, FT 25
    assert bench.nearest_state(18, 26, 27.0).name == "18_29_27"
    assert bench.nearest_state(17, 25, 27.0).name == "16_25_27"
    assert drift.Bench(tmp_path, {}, 1).nearest_state(18, 27, 27.0) is None


def test_a_railed_code_fails(tmp_path, monkeypatch, capsys):
    assert fake_run(tmp_path, monkeypatch, best=45.0, slope=40.0, curv=0.0) == 1
    assert "railed" in capsys.readouterr().err


def test_a_point_that_never_settles_fails(tmp_path, monkeypatch, capsys):
    assert fake_run(tmp_path, monkeypatch, best=12.0, slope=40.0, curv=0.0, mode="wander", settle_ppm=0) == 1
    assert "not settled within 100 ppm after 4.6 ms" in capsys.readouterr().err


@pytest.mark.parametrize("mode, why", [("crash", "ngspice: exit 1"), ("short", "Timestep too small"),
                                       ("halfway", "the run stopped at 1 ms, short of 2 ms")])
def test_a_run_that_dies_or_stops_short_fails(tmp_path, monkeypatch, capsys, mode, why):
    assert fake_run(tmp_path, monkeypatch, best=12.0, slope=40.0, curv=0.0, mode=mode) == 1
    assert why in capsys.readouterr().err


def test_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert drift.main([]) == 1
