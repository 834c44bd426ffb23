#!/usr/bin/env python3
"""TC code search: the code whose F(0 C) - F(70 C) is nearest zero, then its box drift.

measure(code, temp) -> frequency runs one simulation. D(code) = F(code, 0) - F(code, 70) is taken as
monotonic in the code, of either sign of slope. The search measures D at both ends of the range; a sign
change between them brackets the crossing, which bisection narrows to two neighbouring codes, and the
one with the smaller |D| is the code. No sign change: the search is railed at the end with the smaller
|D|, a middle code is measured as well to show that D is monotonic there, and the result says which end
(the caller fails on it). Every D measured must be monotonic in the code, or SearchError is raised.

Calls: 4 for the ends, 2 a bisection step (5 steps over 32 codes): at most 14 for the search, then
3 for the box drift at 17.5, 35 and 52.5 C, reusing 0 and 70 C: 17 in all. No point is measured twice.
An exception from measure propagates unchanged.
"""
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import box_drift_ppm  # noqa: E402

COLD, HOT = 0.0, 70.0
DRIFT_TEMPS = (0.0, 17.5, 35.0, 52.5, 70.0)


class SearchError(RuntimeError):
    def __init__(self, message, points=()):
        super().__init__(message)
        self.points = list(points)


@dataclass
class Result:
    code: int
    railed: object                                  # None, or the end code (lo or hi) where it stopped
    points: list = field(default_factory=list)      # (code, temp, F) in the order measured
    calls: int = 0                                  # measure calls in all
    search_calls: int = 0                           # of which for the search
    d: dict = field(default_factory=dict)           # code -> F(code, COLD) - F(code, HOT)
    drift_ppm: float = math.nan                     # box drift at the code, ppm/C
    drift_points: list = field(default_factory=list)  # (temp, F) at the code


def _sign(x):
    return (x > 0) - (x < 0)


def _cached(measure):
    """measure with each (code, temp) run once and checked for a frequency, and the list of points run."""
    cache, points = {}, []

    def f(code, temp):
        key = (code, float(temp))
        if key not in cache:
            value = measure(code, temp)
            try:
                ok = math.isfinite(value) and value > 0
            except TypeError:
                ok = False
            if not ok:
                raise SearchError(f"measure({code}, {temp}) gave {value!r}, not a frequency", points)
            cache[key] = float(value)
            points.append((code, float(temp), float(value)))
        return cache[key]

    return f, points


def search_tc(measure, lo=0, hi=31, drift_temps=DRIFT_TEMPS):
    """Search codes lo..hi; see the module's docstring. drift_temps=() skips the drift check."""
    if hi - lo < 1:
        raise ValueError("the code range needs two codes or more")
    f, points = _cached(measure)

    d = {}

    def D(code):
        if code not in d:
            d[code] = f(code, COLD) - f(code, HOT)
        return d[code]

    a, b = lo, hi
    railed = None
    if _sign(D(a)) * _sign(D(b)) > 0:
        railed = a if abs(D(a)) <= abs(D(b)) else b
        D((lo + hi) // 2)
        code = railed
    else:
        while b - a > 1:
            mid = (a + b) // 2
            if _sign(D(mid)) == _sign(D(a)):
                a = mid
            else:
                b = mid
        code = a if abs(D(a)) <= abs(D(b)) else b
    ordered = [d[c] for c in sorted(d)]
    steps = [_sign(y - x) for x, y in zip(ordered, ordered[1:])]
    if 1 in steps and -1 in steps:
        raise SearchError("F(0) - F(70) is not monotonic in the code: "
                          + ", ".join(f"{c}: {d[c]:.6g}" for c in sorted(d)), points)
    result = Result(code, railed, points, len(points), len(points), dict(d))
    if drift_temps:
        result.drift_points = [(float(t), f(code, t)) for t in drift_temps]
        result.drift_ppm = box_drift_ppm(result.drift_points)
        result.calls = len(points)
    return result


LOG_LAW = (math.log1p, math.expm1)          # offset n*UT*ln(1 + code): D linear in ln(1 + code)
LINEAR_LAW = (float, float)                 # equal offset steps: D linear in the code


def crossing_code(d, law=LINEAR_LAW, lo=0, hi=31):
    """(code, railed) from D = F(0 C) - F(70 C) at two probe codes, D taken as linear in law[0](code)
    (law[1] is its inverse). The crossing is rounded to the nearest code; a crossing outside lo..hi is
    railed at that end, and railed is then that code (else None)."""
    if len(d) != 2:
        raise SearchError("two probe codes are needed")
    (c1, d1), (c2, d2) = sorted(d.items())
    if d1 == d2:
        raise SearchError(f"F(0) - F(70) is the same at codes {c1} and {c2}: the code does not act")
    forward, inverse = law
    u1, u2 = forward(c1), forward(c2)
    wanted = inverse(u1 - d1 * (u2 - u1) / (d2 - d1))
    code = min(max(round(wanted), lo), hi)
    railed = None if lo - 0.5 <= wanted <= hi + 0.5 else code
    return code, railed


def interpolate_tc(measure, probes=(6, 14), lo=0, hi=31, drift_temps=DRIFT_TEMPS):
    """The code from two probe codes: D = F(0 C) - F(70 C) taken as linear in ln(1 + code), since the
    structural offset is n*UT*ln(1 + code). The crossing is rounded to the nearest code; a crossing
    outside lo..hi is railed at that end, and then no drift check is run. Otherwise the box drift at
    drift_temps at that code.

    Calls: 4 for the probes and 3 to 5 for the drift check, 9 at most; 4 when railed. A whole-circuit point costs
    minutes, so this takes about half the calls of search_tc, at the price of trusting the log law
    between the probes.
    """
    if len(set(probes)) != 2 or not all(lo <= probe <= hi for probe in probes):
        raise ValueError("two different probe codes inside lo..hi are needed")
    f, points = _cached(measure)

    d = {code: f(code, COLD) - f(code, HOT) for code in probes}
    try:
        code, railed = crossing_code(d, LOG_LAW, lo, hi)
    except SearchError as error:
        raise SearchError(str(error), points) from None
    result = Result(code, railed, points, 0, len(points), dict(d))
    if drift_temps and railed is None:
        result.drift_points = [(float(t), f(code, t)) for t in drift_temps]
        result.drift_ppm = box_drift_ppm(result.drift_points)
    result.calls = len(points)
    return result
