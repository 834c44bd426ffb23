"""Waveform measurements on synthetic clocks with known answers."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import waves  # noqa: E402
from waves import WaveError  # noqa: E402

SCRIPT = ROOT / "tools" / "waves.py"
CASES = ROOT / "tests" / "cases"
VDD, TR, DUTY = 1.8, 20e-9, 0.3   # duty far from 50% so a falling edge gives other times


# Synthetic signals

def crossings_from(start, periods):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def clock(c):
    """Breakpoints of a square wave rising through VDD/2 exactly at each c, falling DUTY later."""
    t, v = [0.0], [0.0]
    for a, b in zip(c[:-1], c[1:]):
        fall = a + DUTY * (b - a)
        t += [a - TR / 2, a + TR / 2, fall - TR / 2, fall + TR / 2]
        v += [0.0, VDD, VDD, 0.0]
    return np.array(t), np.array(v)


def control(edges):
    """Breakpoints of a 0/VDD control toggling at each edge (mid-level at the edge)."""
    t, v, level = [0.0], [0.0], 0.0
    for e in edges:
        t += [e - TR / 2, e + TR / 2]
        v += [level, VDD - level]
        level = VDD - level
    return np.array(t), np.array(v)


def write(path, t_end, *signals, layout="pairs"):
    grid = np.unique(np.concatenate([s[0] for s in signals] + [[0.0, t_end]]))
    grid = grid[grid <= t_end]
    values = [np.interp(grid, s[0], s[1]) for s in signals]
    if layout == "pairs":
        cols = [x for v in values for x in (grid, v)]
    else:
        cols = [grid, *values]
    np.savetxt(path, np.column_stack(cols), fmt="%.15e")
    return path


def cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.strip().split("\n"):
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


# The osc bench: 32 kHz with a start-up chirp, 128 kHz, then 32.5 kHz

P_L, P_H, P_L2 = 1 / 32e3, 1 / 128e3, 1 / 32.5e3
T_UP, T_DOWN, T_END = 3.0e-3, 4.5e-3, 7.5e-3


def osc_signal():
    """Crossings and the expected figures. Each stretch starts at the first crossing after its edge."""
    c = list(crossings_from(0.15e-3, P_L * (1 + 0.6 * np.exp(-np.arange(200) / 5))))
    c = [x for x in c if x < T_UP + P_L]
    c = [x for x in c if x <= T_UP] + [next(x for x in c if x > T_UP)]
    low = np.array(c)
    # 0.6 exp(-k/5) <= 1% from k = 21 (k = 20 gives 1.10%)
    start = low[21]
    up = crossings_from(low[-1], P_H * (1 + 3 * np.exp(-np.arange(400) / 4)))
    up = up[: np.searchsorted(up, T_DOWN) + 1]
    # 3 exp(-k/4) <= 1% from k = 23 (k = 22 gives 1.23%); k counts from the first crossing after T_UP
    settle_up = up[23] - T_UP
    a = 1 - P_H / P_L2
    down = crossings_from(up[-1], P_L2 * (1 - a * np.exp(-np.arange(200) / 6)))
    down = down[down <= T_END]
    # a exp(-k/6) <= 1% from k = 26 (k = 25 gives 1.16%)
    settle_down = down[26] - T_DOWN
    c = np.concatenate([low, up[1:], down[1:]])
    expected = {"f_low_khz": 32.0, "f_high_khz": 128.0, "hl_ratio": 4.0, "f_low2_khz": 32.5,
                "start_ms": start * 1e3, "settle_up_ms": settle_up * 1e3, "settle_down_ms": settle_down * 1e3}
    return c, expected


@pytest.fixture(scope="module")
def osc_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osc")
    c, expected = osc_signal()
    files = {layout: write(folder / f"osc_{layout}.txt", T_END, clock(c), control([T_UP, T_DOWN]), layout=layout)
             for layout in ("pairs", "single")}
    return files, c, expected


@pytest.mark.parametrize("layout", ["pairs", "single"])
def test_osc_cli(osc_files, layout):
    files, _, expected = osc_files
    done = cli("osc", files[layout])
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert list(got) == ["f_low_khz", "f_high_khz", "hl_ratio", "start_ms", "settle_up_ms", "settle_down_ms",
                         "f_low2_khz"]
    for name in ("f_low_khz", "f_high_khz", "hl_ratio", "f_low2_khz"):
        assert got[name] == pytest.approx(expected[name], rel=1e-5), name
    # A falling edge would be 0.3 of a period (about 2-10 us) off.
    for name in ("start_ms", "settle_up_ms", "settle_down_ms"):
        assert got[name] == pytest.approx(expected[name], abs=2e-5), name


def test_osc_expected_values_are_sane(osc_files):
    _, _, expected = osc_files
    # About 21 low periods after 0.15 ms, 23 high ones, 26 low ones (the first 2 to 4 times short).
    assert 0.15 + 21 / 32 < expected["start_ms"] < 0.15 + 21 / 32 * 1.6
    assert 23 / 128 < expected["settle_up_ms"] < 1 / 32 + 23 / 128 * 2
    assert 26 / 32.5 * 0.6 < expected["settle_down_ms"] < 26 / 32.5


def test_osc_windows_are_options(osc_files):
    files, c, _ = osc_files
    # A low window reaching back into the chirp reads a lower frequency.
    got = figures(cli("osc", files["pairs"], "--low-ms", "2.9", "--tol", "0.1").stdout)
    assert 30.5 < got["f_low_khz"] < 31.5
    # 0.6 exp(-k/5) <= 5% from k = 13
    got = figures(cli("osc", files["pairs"], "--tol", "0.05").stdout)
    assert got["start_ms"] == pytest.approx(c[13] * 1e3, abs=2e-5)


def test_osc_never_settles_fails(tmp_path):
    # Periods still moving 3% a period at RANGE's rising edge.
    c = crossings_from(0.1e-3, P_L * (1 + 0.03 * (np.arange(240) % 2)))
    path = write(tmp_path / "x.txt", T_END, clock(c), control([T_UP, T_DOWN]))
    done = cli("osc", path)
    assert done.returncode == 1 and done.stderr.startswith("error:") and "still" in done.stderr
    assert done.stdout == ""


def test_osc_range_pattern_checked(tmp_path):
    c, _ = osc_signal()
    path = write(tmp_path / "x.txt", T_END, clock(c), control([T_UP]))
    done = cli("osc", path)
    assert done.returncode == 1 and "RANGE" in done.stderr



def test_osc_low_range_only_run(tmp_path):
    # the startup row's runs keep RANGE low and end where it would rise: f_low and start_ms alone, the same
    # as from a whole run
    c, expected = osc_signal()
    low = np.array([x for x in c if x <= T_UP])
    path = write(tmp_path / "low.txt", T_UP, clock(low), control([]))
    done = cli("osc", str(path))
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert list(got) == ["f_low_khz", "start_ms"]
    assert got["f_low_khz"] == pytest.approx(32.0, rel=1e-5)
    assert got["start_ms"] == pytest.approx(expected["start_ms"], abs=2e-5)
    # RANGE held high throughout is no such run: it fails
    t_hi, v_hi = control([])
    path = write(tmp_path / "high.txt", T_UP, clock(low), (t_hi, v_hi + VDD))
    done = cli("osc", str(path))
    assert done.returncode == 1 and "RANGE" in done.stderr

# Reading

def test_layouts_agree():
    t1, s1 = waves.read_wrdata(CASES / "waves_pairs.txt", nsignals=2)
    t2, s2 = waves.read_wrdata(CASES / "waves_single.txt", nsignals=2)
    t3, s3 = waves.read_wrdata(CASES / "waves_pairs.txt")
    assert np.array_equal(t1, t2) and np.array_equal(t1, t3) and len(s1) == len(s2) == len(s3) == 2
    for a, b, c in zip(s1, s2, s3):
        assert np.array_equal(a, b) and np.array_equal(a, c)
    assert list(waves.rising_crossings(t1, s1[0], 0.9)) == pytest.approx([1.5e-6, 10.5e-6])
    assert list(waves.falling_crossings(t1, s1[0], 0.9)) == pytest.approx([6.5e-6])


@pytest.mark.parametrize("name, message", [
    ("waves_garbled.txt", "garbled"), ("waves_nan.txt", "NaN"), ("waves_unsorted.txt", "time decreases"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(WaveError, match=message):
        waves.read_wrdata(CASES / name, nsignals=2)
    done = cli("osc", CASES / name)
    assert done.returncode == 1 and done.stderr.startswith("error:") and done.stdout == ""


def test_missing_empty_and_wrong_width_fail(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        waves.read_wrdata(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveError, match="no data"):
        waves.read_wrdata(tmp_path / "empty.txt")
    (tmp_path / "head.txt").write_text(" time v(clk)\n")
    with pytest.raises(WaveError, match="no data"):
        waves.read_wrdata(tmp_path / "head.txt")
    with pytest.raises(WaveError, match="columns"):
        waves.read_wrdata(CASES / "waves_single.txt", nsignals=3)
    for bench in ("osc", "loop"):
        done = cli(bench, tmp_path / "none.txt")
        assert done.returncode == 1 and done.stderr.startswith("error:")


# Crossings, frequency, settling

def test_crossings_interpolate_and_respect_hysteresis():
    t = np.array([0, 1, 2, 3, 4, 5, 6.0])
    v = np.array([0, 1, 0.85, 1.0, 0.0, 1.8, 1.8])
    assert list(waves.rising_crossings(t, v, 0.9)) == pytest.approx([0.9, 2.3333333333, 4.5])
    assert list(waves.rising_crossings(t, v, 0.9, hysteresis=0.2)) == pytest.approx([0.9, 4.5])


def test_mean_frequency_counts_whole_periods():
    c = crossings_from(1e-3, np.full(100, 1 / 32e3))
    assert waves.mean_frequency(c, 1.2e-3, 2.2e-3) == pytest.approx(32e3, rel=1e-9)
    # A window holding one crossing has no period; one crossing in all has none either.
    with pytest.raises(WaveError, match="no whole period"):
        waves.mean_frequency(c, 1.0101e-3, 1.04e-3)
    with pytest.raises(WaveError, match="edge"):
        waves.periods(c[:1])
    with pytest.raises(WaveError, match="NaN"):
        waves.mean_frequency(np.array([0.0, np.nan, 1.0]), 0, 1)
    with pytest.raises(WaveError, match="window"):
        waves.mean_frequency(c, 2e-3, 1e-3)


def test_settling_to_start_of_first_settled_period():
    p = np.array([2.0, 1.5, 1.02, 0.995, 1.011, 1.009, 1.0, 1.0, 1.0])
    c = crossings_from(10.0, p)
    # Last period outside 1% is the fifth (1.011): the run starts at the sixth.
    assert waves.settling_time(c, 9.0, c[-1], 1.0) == pytest.approx(c[5] - 9.0)
    assert waves.startup_time(c, 0.0, c[-1], 1.0, tol=0.025) == pytest.approx(c[2])
    assert waves.settling_time(c, 0.0, c[-1], 1.0, tol=0.6) == pytest.approx(c[1])
    assert waves.settling_time(c, 0.0, c[-1], 1.0, tol=1.5) == pytest.approx(c[0])
    with pytest.raises(WaveError, match="still"):
        waves.settling_time(crossings_from(0, [1.0, 1.0, 1.05]), 0, 10, 1.0)
    with pytest.raises(WaveError, match="no period"):
        waves.settling_time(c, 30.0, 40.0, 1.0)
    with pytest.raises(WaveError, match="final period"):
        waves.settling_time(c, 0.0, 30.0, float("nan"))


def test_unsorted_time_and_nan_signal_fail():
    with pytest.raises(WaveError, match="time decreases"):
        waves.rising_crossings(np.array([0, 2, 1.0]), np.array([0, 1, 0.0]), 0.5)
    with pytest.raises(WaveError, match="NaN"):
        waves.rising_crossings(np.array([0, 1, 2.0]), np.array([0, np.nan, 0.0]), 0.5)


# Overshoot

def ringing(initial, final, tau=20.0, n=400):
    """Period k after the step: final - step exp(-k/tau) cos(pi k/8). Its largest excursion beyond
    final is at k = 8, exp(-8/tau) of the step (k = 7 gives 0.924 exp(-7/tau), less for tau > 12.6)."""
    k = np.arange(n)
    return final - (final - initial) * np.exp(-k / tau) * np.cos(np.pi * k / 8)


@pytest.mark.parametrize("initial, final", [(1.0, 1.015), (1.015, 1.0)])
def test_overshoot_exponential_both_directions(initial, final):
    before = np.full(20, initial)
    assert waves.overshoot_pct(before, ringing(initial, final), k=1) == pytest.approx(100 * math.exp(-0.4), rel=1e-6)


def test_overshoot_zero_without_overshoot_and_sign():
    before = np.full(20, 1.0)
    monotonic = np.concatenate([1.015 - 0.015 * np.exp(-np.arange(30) / 5), np.full(40, 1.015)])
    assert waves.overshoot_pct(before, monotonic, k=4) == pytest.approx(0.0, abs=1e-9)
    # First 30% the wrong way, then straight to the final value: still no overshoot.
    wrong_way = np.concatenate([np.full(8, 1.0 - 0.3 * 0.015), np.full(40, 1.015)])
    assert waves.overshoot_pct(before, wrong_way, k=4) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(WaveError, match="no step"):
        waves.overshoot_pct(before, np.full(40, 1.0), k=4)
    with pytest.raises(WaveError, match="periods after"):
        waves.overshoot_pct(before, np.full(3, 1.1), k=4)
    with pytest.raises(WaveError, match="NaN"):
        waves.overshoot_pct(before, np.array([1.1] * 10 + [np.nan]), k=4)


def test_overshoot_smoothing_over_k():
    before = np.full(20, 1.0)
    # One period 40% over, the rest at the final value: k = 4 spreads it to 10%.
    spike = np.concatenate([[1.0 + 1.4 * 0.02], np.full(30, 1.02)])
    assert waves.overshoot_pct(before, spike, k=1) == pytest.approx(40.0)
    assert waves.overshoot_pct(before, spike, k=4) == pytest.approx(10.0)


# The loop bench: two steps, overshoots given by blocks of periods

def loop_signal(first, second):
    """Step 1 raises the period 1.5% with `first` % overshoot, step 2 lowers it back with `second` %."""
    pa, pb = 1 / 32e3, 1.015 / 32e3
    c = list(crossings_from(0.05e-3, np.full(40, pa)))
    edges = []
    for target, pct in ((pb, first), (pa, second)):
        edges.append(c[-1] - 0.3 * pa)   # the edge falls inside the last period of the stretch
        step = target - pa if target == pb else target - pb
        # Exactly k = 4 periods over: a falling-edge period would blend them with their neighbours.
        block = np.concatenate([np.full(4, target + step * pct / 100), np.full(40, target)])
        c += list(crossings_from(c[-1], block)[1:])
    return np.array(c), edges


@pytest.mark.parametrize("first, second", [(20.0, 15.0), (15.0, 20.0)])
def test_loop_cli_worst_in_both_orders(tmp_path, first, second):
    c, edges = loop_signal(first, second)
    path = write(tmp_path / "loop.txt", c[-1] + 1e-6, clock(c), control(edges))
    done = cli("loop", path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert list(got) == ["step1_overshoot_pct", "step2_overshoot_pct", "overshoot_pct"]
    assert got["step1_overshoot_pct"] == pytest.approx(first, abs=1e-3)
    assert got["step2_overshoot_pct"] == pytest.approx(second, abs=1e-3)
    assert got["overshoot_pct"] == pytest.approx(20.0, abs=1e-3)


def test_loop_without_step_fails(tmp_path):
    c, _ = loop_signal(20, 15)
    path = write(tmp_path / "loop.txt", c[-1] + 1e-6, clock(c), control([]))
    done = cli("loop", path)
    assert done.returncode == 1 and "no edge" in done.stderr


# Box drift

def test_box_drift():
    pairs = [(0, 32000.0), (17.5, 32004.0), (35, 32010.0), (52.5, 32000.0), (70, 31990.0)]
    expected = 20.0 / np.mean([p[1] for p in pairs]) / 70 * 1e6
    assert waves.box_drift_ppm(pairs) == pytest.approx(expected, rel=1e-12)
    assert waves.box_drift_ppm(pairs[::-1]) == pytest.approx(expected, rel=1e-12)
    assert 8.9 < expected < 9.0
    with pytest.raises(WaveError, match="two or more"):
        waves.box_drift_ppm(pairs[:1])
    with pytest.raises(WaveError, match="NaN"):
        waves.box_drift_ppm(pairs + [(20, float("nan"))])
    with pytest.raises(WaveError, match="one temperature"):
        waves.box_drift_ppm([(25, 1.0), (25, 2.0)])


def test_settled_frequency_waits_for_two_agreeing_windows():
    print("checking the settled window on a clock that steps from 33 to 32 kHz at crossing 30")
    periods = [1 / 33e3] * 30 + [1 / 32e3] * 40
    rises = np.cumsum([0.0] + periods)
    # from the start, the first two windows already agree at 33 kHz
    assert waves.settled_frequency(rises)[0] == pytest.approx(33e3, rel=1e-9)
    # from crossing 25, windows that straddle the step disagree until crossing 30
    f, t_settled = waves.settled_frequency(rises, after=rises[25])
    assert f == pytest.approx(32e3, rel=1e-9)
    assert t_settled == pytest.approx(rises[30], rel=1e-9)
    # a skip past the step changes nothing; a skip beyond the crossings leaves no window
    assert waves.settled_frequency(rises, after=rises[35])[0] == pytest.approx(32e3, rel=1e-9)
    with pytest.raises(waves.WaveError):
        waves.settled_frequency(rises, after=rises[55])


def test_settled_frequency_refuses_a_drifting_or_garbled_clock():
    drifting = np.cumsum([0.0] + [1 / (32e3 * (1 + 40e-6 * k)) for k in range(80)])
    with pytest.raises(waves.WaveError):
        waves.settled_frequency(drifting)
    with pytest.raises(waves.WaveError):
        waves.settled_frequency(drifting[::-1])
    with pytest.raises(waves.WaveError):
        waves.settled_frequency([0.0, 1e-5, float("nan")] + list(drifting[3:]))
