"""The level shifter bench's measurements, run on ideal sources with known answers."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ls.sp"
PERIOD = 1 / 128e3


def control_block():
    text = BENCH.read_text()
    return re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)[0]


def run(tmp_path, clk, out="PULSE(0 0.5 0 20n 20n {h} {p})", i_ls=10e-9, i_ring=100.1e-9, i_ring0=100e-9):
    """Ideal sources stand in for the ring and the level shifter; loads set the supply currents."""
    p = PERIOD
    fmt = dict(p=p, h=p / 2 - 20e-9)
    deck = f"""ls bench measurements on ideal sources
vls vddls 0 1.8
ils vddls 0 {i_ls}
vr vring 0 0.5
ir vring 0 {i_ring}
vr0 vring0 0 0.5
ir0 vring0 0 {i_ring0}
vclk clk 0 {clk.format(**fmt)}
vout out 0 {out.format(**fmt)}
vout0 out0 0 {out.format(**fmt)}
.tran 10n {12 * p} 0 10n
{control_block()}.end
"""
    (tmp_path / "t.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
    return found, done.stdout


def number(found, name):
    return float(found[name])


def test_known_clock(tmp_path):
    # 40 % high, 10 nA from the level shifter's supply, 0.1 nA more from the loaded ring's VRING
    found, _ = run(tmp_path, "PULSE(0 1.8 0 10n 10n {w} {p})".replace("{w}", str(0.4 * PERIOD - 10e-9)))
    assert number(found, "f_clk_khz") == pytest.approx(128, rel=1e-3)
    assert number(found, "duty_pct") == pytest.approx(40, abs=0.2)
    assert number(found, "i_ls_na") == pytest.approx(10, rel=1e-3)
    # 0.1 nA over one period at 0.5 V: 0.1n * 7.8125u / 0.5 = 1.5625 fF, positive when the loaded ring draws more
    assert number(found, "q_vring_ff") == pytest.approx(1.5625, rel=1e-3)
    assert number(found, "edges_per_period") == pytest.approx(1, abs=1e-3)
    assert number(found, "clk_rise_ns") == pytest.approx(8, rel=0.05)


def test_duty_and_sign_follow_the_inputs(tmp_path):
    # 60 % high and the loaded ring drawing less: the figures move the other way, not by a factor of 2
    found, _ = run(tmp_path, "PULSE(0 1.8 0 10n 10n {w} {p})".replace("{w}", str(0.6 * PERIOD - 10e-9)),
                   i_ring=100e-9, i_ring0=100.1e-9)
    assert number(found, "duty_pct") == pytest.approx(60, abs=0.2)
    assert number(found, "q_vring_ff") == pytest.approx(-1.5625, rel=1e-3)


def test_a_glitch_shows_as_extra_edges(tmp_path):
    # two CLK pulses per ring period
    found, _ = run(tmp_path, "PULSE(0 1.8 0 10n 10n {w} {q})".replace("{w}", str(0.2 * PERIOD)).replace("{q}", str(PERIOD / 2)))
    assert number(found, "edges_per_period") == pytest.approx(2, rel=1e-3)


def test_a_stopped_clock_fails(tmp_path):
    found, log = run(tmp_path, "DC 0")
    assert "f_clk_khz" not in found or not re.fullmatch(r"-?[\d.]+e[+-]\d+", found.get("f_clk_khz", ""))
    assert re.search(r"(?i)meas.*t1.*failed|error: measure\s+t1", log)
