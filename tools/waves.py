#!/usr/bin/env python3
"""Oscillator waveform measurements from ngspice wrdata files.

Input files are what ngspice's `wrdata FILE v1 v2 ...` writes. Both layouts are read:
  - pairs (the default): `time v1 time v2 ...`, one time column a vector; the time columns must agree;
  - single scale (`set wr_singlescale`): `time v1 v2 ...`.
A first line of names (`set wr_vecnames`) is skipped. When the caller says how many signals it wants,
the layout follows from the column count (2n: pairs, n+1: single scale); otherwise, an even column count
whose odd columns repeat the first is taken as pairs. Rows must be finite, time must not decrease.

A clock period runs from one rising crossing to the next and is stamped with the crossing that starts it.
Crossings are linearly interpolated between samples. Every function raises WaveError rather than
return a number it could not measure.

CLI (times in the file are seconds; printed figures in kHz, ms and %):
  python3 tools/waves.py osc FILE    time, v(clk), v(range): frequencies, start-up, settling
  python3 tools/waves.py loop FILE   time, v(clk), v(step): period overshoot after each step
"""
import argparse
import math
import sys

import numpy as np


class WaveError(ValueError):
    pass


# Reading

def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def read_wrdata(path, nsignals=None):
    """(time, [signal, ...]) from a wrdata file; see the module's docstring for the layouts."""
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WaveError(f"{path} is not a text file") from None
    if lines and not all(map(_is_number, lines[0])):
        if lines[0][0].lower() != "time":
            raise WaveError(f"{path}: first line is neither numbers nor a wrdata header: {' '.join(lines[0])[:60]}")
        lines = lines[1:]
    if not lines:
        raise WaveError(f"{path}: no data rows")
    ncol = len(lines[0])
    for i, row in enumerate(lines):
        if len(row) != ncol or not all(map(_is_number, row)):
            raise WaveError(f"{path}: garbled row {i + 1}: {' '.join(row)[:60]}")
    data = np.array(lines, dtype=float)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise WaveError(f"{path}: NaN or infinite value in row {row + 1}")
    if ncol < 2:
        raise WaveError(f"{path}: one column, no signal")
    pairs_possible = ncol % 2 == 0 and all(np.array_equal(data[:, 0], data[:, j]) for j in range(2, ncol, 2))
    if nsignals is None:
        pairs = pairs_possible
    elif ncol == 2 * nsignals:
        pairs = True
        if not pairs_possible:
            raise WaveError(f"{path}: {ncol} columns but the time columns differ")
    elif ncol == nsignals + 1:
        pairs = False
    else:
        raise WaveError(f"{path}: {ncol} columns, expected {2 * nsignals} (pairs) or {nsignals + 1} (single scale)")
    t = data[:, 0]
    signals = [data[:, j] for j in (range(1, ncol, 2) if pairs else range(1, ncol))]
    check_time(t)
    return t, signals


def check_time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise WaveError("fewer than two time points")
    if not np.all(np.isfinite(t)):
        raise WaveError("NaN in time")
    if np.any(np.diff(t) < 0):
        i = int(np.argmax(np.diff(t) < 0))
        raise WaveError(f"time decreases after t = {t[i]:.6g} s (unsorted or several runs in one file)")
    return t


def _finite(x, what):
    x = np.asarray(x, dtype=float)
    if x.size and not np.all(np.isfinite(x)):
        raise WaveError(f"NaN in {what}")
    return x


# Crossings and periods

def rising_crossings(t, v, threshold, hysteresis=0.0):
    """Times where v rises through threshold, interpolated linearly. After a crossing, v must fall below
    threshold - hysteresis before the next one counts."""
    t = check_time(t)
    v = _finite(v, "signal")
    if len(v) != len(t):
        raise WaveError("signal and time differ in length")
    idx = np.nonzero((v[:-1] < threshold) & (v[1:] >= threshold))[0] + 1
    if hysteresis > 0 and len(idx):
        below = np.cumsum(v < threshold - hysteresis)
        keep, last = [idx[0]], idx[0]
        for i in idx[1:]:
            if below[i - 1] > below[last]:
                keep.append(i)
                last = i
        idx = np.array(keep)
    out = t[idx - 1] + (threshold - v[idx - 1]) * (t[idx] - t[idx - 1]) / (v[idx] - v[idx - 1])
    return out


def falling_crossings(t, v, threshold):
    """Times where v falls through threshold."""
    return rising_crossings(t, -np.asarray(v, dtype=float), -threshold)


def periods(crossings):
    """(start times, periods) of the periods between successive crossings."""
    c = _finite(crossings, "crossings")
    if len(c) < 2:
        raise WaveError(f"{len(c)} edge(s): a period needs two")
    if np.any(np.diff(c) <= 0):
        raise WaveError("crossings are not increasing")
    return c[:-1], np.diff(c)


def _window(crossings, t0, t1):
    c = _finite(crossings, "crossings")
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise WaveError(f"empty window {t0:.6g} .. {t1:.6g} s")
    inside = c[(c >= t0) & (c <= t1)]
    if len(inside) < 2:
        raise WaveError(f"no whole period in the window {t0 * 1e3:.6g} .. {t1 * 1e3:.6g} ms ({len(inside)} edge(s))")
    return inside


def mean_period(crossings, t0, t1):
    """Mean of the whole periods between the first and last crossing inside [t0, t1]."""
    inside = _window(crossings, t0, t1)
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def mean_frequency(crossings, t0, t1):
    """Whole periods between the first and last crossing inside [t0, t1], over their span."""
    return 1.0 / mean_period(crossings, t0, t1)


def settling_time(crossings, t_event, t_end, final_period, tol=0.01):
    """Time from t_event to the start of the first period of the run that stays within tol of
    final_period up to t_end. Periods that start before t_event or end after t_end are not looked at."""
    if not (math.isfinite(final_period) and final_period > 0):
        raise WaveError(f"final period {final_period!r} is not a positive number")
    if not tol > 0:
        raise WaveError("tolerance must be positive")
    starts, p = periods(crossings)
    keep = (starts >= t_event) & (starts + p <= t_end)
    starts, p = starts[keep], p[keep]
    if len(p) == 0:
        raise WaveError(f"no period between {t_event * 1e3:.6g} and {t_end * 1e3:.6g} ms")
    outside = np.abs(p / final_period - 1) > tol
    if outside[-1]:
        raise WaveError(f"the period is still {100 * (p[-1] / final_period - 1):+.3g}% off its final value "
                        f"at {t_end * 1e3:.6g} ms")
    first = int(np.nonzero(outside)[0][-1]) + 1 if outside.any() else 0
    return starts[first] - t_event


def startup_time(crossings, t_start, t_end, final_period, tol=0.01):
    """Start-up: settling_time from the start instant (the supply ramp's start)."""
    return settling_time(crossings, t_start, t_end, final_period, tol)


def moving_average(x, k):
    x = _finite(x, "periods")
    if k < 1 or int(k) != k:
        raise WaveError(f"moving average over {k} periods")
    if len(x) < k:
        raise WaveError(f"{len(x)} periods, fewer than the {k} to average")
    return np.convolve(x, np.ones(int(k)) / k, mode="valid")


def overshoot_pct(before, after, k=4, n_final=8):
    """Period overshoot after a step, in % of the step. before: periods before the step (the last n_final
    give the initial value); after: periods from the step on (the last n_final give the final value).
    The after periods are smoothed over k; the largest excursion beyond final in the step's direction,
    over |final - initial|, times 100; 0 when there is none."""
    before = _finite(before, "periods before the step")
    after = _finite(after, "periods after the step")
    if n_final < 1 or len(before) < n_final:
        raise WaveError(f"{len(before)} periods before the step, need {n_final}")
    if len(after) < max(n_final, k):
        raise WaveError(f"{len(after)} periods after the step, need {max(n_final, k)}")
    initial, final = before[-n_final:].mean(), after[-n_final:].mean()
    step = final - initial
    if abs(step) <= 1e-6 * abs(final):
        raise WaveError(f"no step: the period moves by {step:.3g} s")
    excursion = np.max(np.sign(step) * (moving_average(after, k) - final))
    return max(0.0, excursion) / abs(step) * 100.0


def box_drift_ppm(pairs):
    """(fmax - fmin) / mean(f) / (Tmax - Tmin) * 1e6 from (temperature, frequency) pairs."""
    arr = np.array(list(pairs), dtype=float)
    if arr.ndim != 2 or arr.shape[1] != 2 or len(arr) < 2:
        raise WaveError("box drift needs two or more (temperature, frequency) pairs")
    if not np.all(np.isfinite(arr)):
        raise WaveError("NaN in the drift points")
    temp, f = arr[:, 0], arr[:, 1]
    if np.any(f <= 0):
        raise WaveError("a frequency is not positive")
    if temp.max() == temp.min():
        raise WaveError("all drift points at one temperature")
    return (f.max() - f.min()) / f.mean() / (temp.max() - temp.min()) * 1e6


def settled_frequency(rises, periods=10, tol_ppm=100.0, after=0.0):
    """(F, t_settled) from rising clock crossings: the first two consecutive windows of `periods`
    periods, starting at a crossing after `after`, whose frequencies agree within tol_ppm. F is the
    later window's; t_settled is where the earlier one starts. WaveError if no two windows agree."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise WaveError("crossing times must be finite and rising")
    if periods < 1 or not tol_ppm > 0:
        raise WaveError("a window needs one period or more and a positive tolerance")
    first = int(np.searchsorted(rises, after, side="left"))
    for i in range(first, len(rises) - 2 * periods):
        f_early = periods / (rises[i + periods] - rises[i])
        f_late = periods / (rises[i + 2 * periods] - rises[i + periods])
        if abs(f_late - f_early) <= tol_ppm * 1e-6 * f_early:
            return f_late, rises[i]
    raise WaveError(f"no two consecutive {periods}-period windows agree within {tol_ppm:g} ppm "
                    f"among {max(len(rises) - first, 0)} crossings after {after:g} s")


# Benches

def control_edges(t, v, threshold):
    """Sorted times of all edges, either way, of a control signal."""
    edges = np.concatenate([rising_crossings(t, v, threshold), falling_crossings(t, v, threshold)])
    return np.sort(edges)


def osc(t, clk, rng, threshold=0.9, low_ms=1.0, high_ms=0.5, end_ms=0.5, tol=0.01):
    """The osc bench's figures, as (name, value) pairs. A run whose RANGE stays low throughout (the
    startup row's runs) gives the low range's figures alone, from its last low_ms."""
    up = rising_crossings(t, rng, threshold)
    down = falling_crossings(t, rng, threshold)
    if len(up) == 0 and len(down) == 0 and np.all(np.asarray(rng) < threshold):
        c = rising_crossings(t, clk, threshold)
        p_low = mean_period(c, t[-1] - low_ms * 1e-3, t[-1])
        return [("f_low_khz", 1e-3 / p_low), ("start_ms", 1e3 * startup_time(c, 0.0, t[-1], p_low, tol))]
    if len(up) != 1 or len(down) != 1 or not down[0] > up[0] or rng[0] >= threshold:
        raise WaveError(f"RANGE must go low, high, low: found {len(up)} rising and {len(down)} falling edge(s)")
    t_up, t_down, t_last = up[0], down[0], t[-1]
    c = rising_crossings(t, clk, threshold)
    p_low = mean_period(c, t_up - low_ms * 1e-3, t_up)
    p_high = mean_period(c, t_down - high_ms * 1e-3, t_down)
    p_low2 = mean_period(c, t_last - end_ms * 1e-3, t_last)
    return [
        ("f_low_khz", 1e-3 / p_low),
        ("f_high_khz", 1e-3 / p_high),
        ("hl_ratio", p_low / p_high),
        ("start_ms", 1e3 * startup_time(c, 0.0, t_up, p_low, tol)),
        ("settle_up_ms", 1e3 * settling_time(c, t_up, t_down, p_high, tol)),
        ("settle_down_ms", 1e3 * settling_time(c, t_down, t_last, p_low2, tol)),
        ("f_low2_khz", 1e-3 / p_low2),
    ]


def loop(t, clk, step, threshold=0.9, k=4, n_final=8):
    """Period overshoot after each edge of the step signal, and the worst, as (name, value) pairs."""
    edges = control_edges(t, step, threshold)
    if len(edges) == 0:
        raise WaveError("the step signal has no edge")
    starts, p = periods(rising_crossings(t, clk, threshold))
    bounds = [t[0], *edges, t[-1]]
    out = []
    for i, edge in enumerate(edges):
        before = p[(starts >= bounds[i]) & (starts + p <= edge)]
        after = p[(starts >= edge) & (starts + p <= bounds[i + 2])]
        try:
            out.append((f"step{i + 1}_overshoot_pct", overshoot_pct(before, after, k, n_final)))
        except WaveError as error:
            raise WaveError(f"step {i + 1} at {edge * 1e3:.6g} ms: {error}") from None
    out.append(("overshoot_pct", max(value for _, value in out)))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="Oscillator waveform measurements from ngspice wrdata files.")
    sub = ap.add_subparsers(dest="bench", required=True)
    o = sub.add_parser("osc", help="time, v(clk), v(range)")
    o.add_argument("file")
    o.add_argument("--threshold", type=float, default=0.9, help="volts, for clk and range (default 0.9)")
    o.add_argument("--low-ms", type=float, default=1.0, help="low-range window before RANGE rises (1.0)")
    o.add_argument("--high-ms", type=float, default=0.5, help="high-range window before RANGE falls (0.5)")
    o.add_argument("--end-ms", type=float, default=0.5, help="window at the end of the file (0.5)")
    o.add_argument("--tol", type=float, default=0.01, help="settled when within this share of the final period")
    lp = sub.add_parser("loop", help="time, v(clk), v(step)")
    lp.add_argument("file")
    lp.add_argument("--threshold", type=float, default=0.9)
    lp.add_argument("-k", type=int, default=4, help="periods in the moving average (4)")
    lp.add_argument("--final-periods", type=int, default=8, help="periods that give the initial and final values (8)")
    args = ap.parse_args(argv)
    try:
        t, (clk, control) = read_wrdata(args.file, nsignals=2)
        if args.bench == "osc":
            figures = osc(t, clk, control, args.threshold, args.low_ms, args.high_ms, args.end_ms, args.tol)
        else:
            figures = loop(t, clk, control, args.threshold, args.k, args.final_periods)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
