"""Real-number model and its parameter builder on cases with known answers."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import model_params  # noqa: E402
from model import error_pct  # noqa: E402
from model_params import ParamError  # noqa: E402

MODEL = ROOT / "model" / "drato_model.sv"
MODEL_TB = ROOT / "model" / "tb_drato_model.sv"

# a synthetic oscillator: ring I = I0 exp((V - V0) / VS), Ceq fixed, Vos PTAT, string R = sum of segments
I0, V0, VS, CEQ = 12e-9, 0.65, 0.09, 0.58e-12
SEGMENTS = [0.47e6 * 2 ** k for k in range(6)] + [27e6]


def synthetic_params(vos27=0.17, tau=1e-4, tc1=0.0, scale_r=1.0, high_step=0.0):
    lines = ["# synthetic parameters for the model's tests", "temps 0 27 70", "vdd_ref 1.8"]
    for rng in (0, 1):
        for k, temp in enumerate((0.0, 27.0, 70.0)):
            for i, v in enumerate((0.60, 0.65, 0.70)):
                current = I0 * (4 if rng else 1) * math.exp((v - V0) / VS)
                lines.append(f"ring {rng} {k} {i} {v} {CEQ} {current}")
    for rng in (0, 1):
        for seg, r in enumerate(SEGMENTS):
            lines.append(f"segment {rng} {seg} {r * scale_r / (4 if rng else 1)} {tc1} 0")
    for k, temp in enumerate((0.0, 27.0, 70.0)):
        for code in range(32):
            lines.append(f"vos {k} {code} {(vos27 + 1e-3 * (code - 16)) * (temp + 273.15) / 300.15}")
    lines += [f"vos_high {high_step}", "vos_line 0", f"tau_s {tau}", "end"]
    return "\n".join(lines) + "\n"


def expected_hz(ft=25, tc=16, temp=27.0, rng=0, vos27=0.17, scale_r=1.0, high_step=0.0):
    """Eq. 7 solved by hand: the upper root of (V - Vos) / R = I0 exp((V - V0) / VS)."""
    r = scale_r * (SEGMENTS[6] + sum(SEGMENTS[k] for k in range(6) if ft >> k & 1)) / (4 if rng else 1)
    vos = (vos27 + 1e-3 * (tc - 16)) * (temp + 273.15) / 300.15 + (high_step if rng else 0.0)
    i0 = I0 * (4 if rng else 1)
    lo, hi = 0.45, 1.5
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if (mid - vos) / r - i0 * math.exp((mid - V0) / VS) > 0:
            lo = mid
        else:
            hi = mid
    return (1 - vos / lo) / (r * CEQ)


@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is missing")
    out = tmp_path_factory.mktemp("model") / "tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_drato_model", "-o", str(out), str(MODEL), str(MODEL_TB)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


def run_model(vvp, params_text, tmp_path, **conditions):
    params = tmp_path / "case.params"
    params.write_text(params_text)
    args = [f"+{name}={value}" for name, value in conditions.items()]
    done = subprocess.run(["vvp", "-n", str(vvp), f"+drato_params={params}", *args], capture_output=True, text=True)
    return done


def frequency(done):
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout + done.stderr
    return float(done.stdout.split("f_model_hz = ")[1].split()[0])


def test_model_solves_eq7(model_vvp, tmp_path):
    print("checking the model's F against eq. 7 solved by hand, default codes and FT 0")
    for ft in (25, 0, 63):
        got = frequency(run_model(model_vvp, synthetic_params(), tmp_path, ft=ft))
        assert got == pytest.approx(expected_hz(ft=ft), rel=2e-4)


def test_model_follows_r_and_range(model_vvp, tmp_path):
    print("checking that twice the R is about half the F, and the high range")
    base = frequency(run_model(model_vvp, synthetic_params(), tmp_path))
    double = frequency(run_model(model_vvp, synthetic_params(scale_r=2.0), tmp_path))
    assert double == pytest.approx(expected_hz(scale_r=2.0), rel=2e-4)
    assert 0.4 < double / base < 0.6
    high = frequency(run_model(model_vvp, synthetic_params(high_step=0.01), tmp_path, range=1))
    assert high == pytest.approx(expected_hz(rng=1, high_step=0.01), rel=2e-4)


def test_model_offset_lowers_f(model_vvp, tmp_path):
    print("checking that a larger offset (higher TC) lowers F, and the temperature law")
    low_tc = frequency(run_model(model_vvp, synthetic_params(), tmp_path, tc=4))
    high_tc = frequency(run_model(model_vvp, synthetic_params(), tmp_path, tc=28))
    assert high_tc < low_tc
    assert high_tc == pytest.approx(expected_hz(tc=28), rel=2e-4)
    hot = frequency(run_model(model_vvp, synthetic_params(), tmp_path, temp=70))
    assert hot == pytest.approx(expected_hz(temp=70.0), rel=2e-4)


def test_model_fails_on_missing_or_garbled_params(model_vvp, tmp_path):
    print("checking that a missing file, a garbled line and a file without its end line fail")
    done = subprocess.run(["vvp", "-n", str(model_vvp), f"+drato_params={tmp_path / 'none.params'}"], capture_output=True, text=True)
    assert "FATAL" in done.stdout + done.stderr or done.returncode != 0
    garbled = synthetic_params().replace("tau_s 0.0001", "tau_s fast")
    done = run_model(model_vvp, garbled, tmp_path)
    assert "FATAL" in done.stdout + done.stderr or done.returncode != 0
    cut = synthetic_params().replace("end\n", "")
    done = run_model(model_vvp, cut, tmp_path)
    assert "FATAL" in done.stdout + done.stderr or done.returncode != 0


def test_model_runs_on_a_corner_file(model_vvp, tmp_path):
    print("checking the typical corner's parameters give a low range near 32 kHz and a ratio near 4")
    text = (CASES / "model_tt.params").read_text()
    low = frequency(run_model(model_vvp, text, tmp_path))
    high = frequency(run_model(model_vvp, text, tmp_path, range=1))
    assert 30e3 < low < 36e3
    assert 3.9 < high / low < 4.1


# Parameter builder

RING_LOG = """ring t=27 vring=0.62 f_khz=23.8648 i_na=8.61142 ceq_pf=0.582002
ring t=27 vring=0.68 f_khz=44.4948 i_na=17.5967 ceq_pf=0.581586
ring t=27 vring=0.64825 f_khz=32.5672 i_na=12.2809 ceq_pf=0.581713
ring t=27 vring=0.646462 f_khz=31.9642 i_na=12.0218 ceq_pf=0.581784
ringh t=27 vring=0.646566 f_khz=127.733 i_na=47.8985 ceq_pf=0.579968
ringh t=27 vring=0.666566 f_khz=156.535 i_na=60.4947 ceq_pf=0.579778
ringh t=27 vring=0.646771 f_khz=128.01 i_na=48.0422 ceq_pf=0.580268
"""


def test_ring_points_and_their_choice():
    print("checking the ring's points by range and the three chosen about the target")
    points = model_params.read_ring_points(RING_LOG)
    assert len(points[0][27.0]) == 4 and len(points[1][27.0]) == 3
    assert points[0][27.0][0] == pytest.approx((0.62, 8.61142e-9, 0.582002e-12, 23864.8))
    low = model_params.ring_triple(points[0][27.0], 32e3)
    assert [p[0] for p in low] == [0.62, 0.646462, 0.68]
    # the high range's close points are one: the far one and a midpoint make the line
    high = model_params.ring_triple(points[1][27.0], 128e3)
    assert [p[0] for p in high] == pytest.approx([0.646771, 0.6566685, 0.666566])
    assert high[1][1] == pytest.approx(math.sqrt(48.0422e-9 * 60.4947e-9))


def test_ring_garbled_or_lonely_fails():
    print("checking that a garbled ring line and a single point fail")
    with pytest.raises(ParamError):
        model_params.read_ring_points("ring t=27 vring=0.62 f_khz=nope i_na=8.6 ceq_pf=0.58\n")
    with pytest.raises(ParamError):
        model_params.read_ring_points("ring t=27 vring=0.62 f_khz=-3 i_na=8.6 ceq_pf=0.58\n")
    with pytest.raises(ParamError):
        model_params.ring_triple([(0.65, 1e-8, 5e-13, 32e3), (0.651, 1.1e-8, 5e-13, 33e3)], 32e3)


def test_quadratic_tc_recovers_coefficients():
    print("checking tc1 and tc2 of a known R(T), both signs")
    for tc1, tc2 in ((-2.47e-3, 2.7e-6), (1.5e-3, -4e-6)):
        values = [1e6 * (1 + tc1 * (t - 25) + tc2 * (t - 25) ** 2) for t in model_params.TEMPS]
        r25, got1, got2 = model_params.quadratic_tc(model_params.TEMPS, values)
        assert r25 == pytest.approx(1e6, rel=1e-9)
        assert got1 == pytest.approx(tc1, rel=1e-6)
        assert got2 == pytest.approx(tc2, rel=1e-6)


def test_strings_to_segments():
    print("checking segments from the string's codes, and a short or false table")
    lines = []
    for temp in model_params.TEMPS:
        for rng in (0, 1):
            for code in (0, 1, 2, 4, 8, 16, 32):
                r = (27e6 + sum(0.47e6 * 2 ** k for k in range(6) if code >> k & 1)) / (4.06 if rng else 1)
                lines.append(f"string t={temp:g} range={rng} code={code} r_ohm={r * (1 - 2.47e-3 * (temp - 25))}")
    table = model_params.read_strings("\n".join(lines))
    rows = model_params.segments(table, 0)
    assert rows[0][0] == pytest.approx(0.47e6, rel=1e-9)
    assert rows[5][0] == pytest.approx(0.47e6 * 32, rel=1e-9)
    assert rows[6][0] == pytest.approx(27e6, rel=1e-9)
    assert rows[6][1] == pytest.approx(-2.47e-3, rel=1e-6)
    assert model_params.segments(table, 1)[6][0] == pytest.approx(27e6 / 4.06, rel=1e-9)
    with pytest.raises(ParamError):
        model_params.read_strings("\n".join(lines[:-1]))
    with pytest.raises(ParamError):
        model_params.read_strings("\n".join(lines).replace("r_ohm=2", "r_ohm=9e12 ", 1))


def test_read_value_and_error_sign():
    print("checking a printed figure, a missing one, and the sign of the model's error")
    assert model_params.read_value("tau_s = 1\ntau_s = 4.0e-04\n", "tau_s") == pytest.approx(4e-4)
    with pytest.raises(ParamError):
        model_params.read_value("v0 = 1\n", "tau_s")
    assert error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert error_pct(99.0, 100.0) == pytest.approx(-1.0)


def test_model_fails_on_a_missing_line(model_vvp, tmp_path):
    print("checking that a parameter file short of one ring, segment, vos or scalar line fails")
    full = synthetic_params()
    for line in ("ring 1 2 2 ", "segment 0 3 ", "vos 2 31 ", "vos_line "):
        cut = "\n".join(row for row in full.splitlines() if not row.startswith(line)) + "\n"
        done = run_model(model_vvp, cut, tmp_path)
        assert "FATAL" in done.stdout + done.stderr or done.returncode != 0, line


def test_model_starts_with_inputs_set_at_time_zero(model_vvp, tmp_path):
    print("checking that the clock runs when every input is set at time zero only")
    assert frequency(run_model(model_vvp, synthetic_params(), tmp_path)) > 0


def fake_ngspice(tmp_path, monkeypatch, body):
    """An ngspice on PATH that counts its calls in tmp_path/calls and runs the shell body."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    fake = bin_dir / "ngspice"
    fake.write_text(f"#!/bin/sh\necho run >> {tmp_path / 'calls'}\n{body}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{__import__('os').environ['PATH']}")
    return lambda: len((tmp_path / "calls").read_text().split()) if (tmp_path / "calls").exists() else 0


def test_block_run_reused_for_the_same_inputs_only(tmp_path, monkeypatch, capsys):
    print("checking that a block run is reused by another bench for the same deck and included text only")
    calls = fake_ngspice(tmp_path, monkeypatch, 'echo "vres_op = 0.33"')
    cache = tmp_path / "cache"
    include_a, include_b = tmp_path / "a" / "cells.spice", tmp_path / "b" / "cells.spice"
    for path, bench in ((include_a, "model"), (include_b, "cal")):
        path.parent.mkdir()
        path.write_text(f"* The cells of bench {bench}\nr1 a 0 1k\n")
    deck = lambda inc: f'title\n.include "{inc}"\n.control\nrun\n.endc\n'  # noqa: E731
    first = model_params.run_deck(tmp_path / "model", "offset_t27", deck(include_a), cache=cache)
    assert calls() == 1 and "vres_op = 0.33" in first
    # the other bench's folder, its own copy of the same netlist but for a comment: reused, and said so
    second = model_params.run_deck(tmp_path / "cal", "offset_t27", deck(include_b), cache=cache)
    assert calls() == 1 and second == first
    assert (tmp_path / "cal" / "offset_t27" / "run.log").read_text() == first
    assert f"reused: {tmp_path / 'model' / 'offset_t27'}" in capsys.readouterr().out
    # a netlist that differs by one character runs again; so does a deck that differs
    include_b.write_text("* The cells of bench cal\nr1 a 0 1.1k\n")
    model_params.run_deck(tmp_path / "cal2", "offset_t27", deck(include_b), cache=cache)
    assert calls() == 2
    model_params.run_deck(tmp_path / "cal3", "offset_t27", deck(include_a) + "* one more line\n", cache=cache)
    assert calls() == 3
    # a missing include fails
    with pytest.raises(ParamError):
        model_params.run_deck(tmp_path / "cal4", "offset_t27", deck(tmp_path / "nowhere.spice"), cache=cache)


def test_failed_block_run_is_not_kept(tmp_path, monkeypatch):
    calls = fake_ngspice(tmp_path, monkeypatch, 'echo "Error: no such vector"')
    (tmp_path / "c.spice").write_text("*\n")
    deck = f'title\n.include "{tmp_path / "c.spice"}"\n'
    for folder in ("model", "cal"):
        with pytest.raises(ParamError):
            model_params.run_deck(tmp_path / folder, "ring_t0", deck, cache=tmp_path / "cache")
    assert calls() == 2
