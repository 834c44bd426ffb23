"""TC code search on fake oscillators with a known best code."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import search  # noqa: E402
from search import SearchError, search_tc  # noqa: E402
from waves import box_drift_ppm  # noqa: E402


class Fake:
    """F = 32 kHz (1 + slope (code - best) (T - 35) ppm + curvature (T - 35)^2 ppm); counts its calls."""

    def __init__(self, best, slope=3.0, curvature=-0.02, d=None):
        self.best, self.slope, self.curvature, self.d = best, slope, curvature, d
        self.calls = []

    def __call__(self, code, temp):
        assert isinstance(code, int) and 0 <= code <= 31
        self.calls.append((code, temp))
        x = temp - 35.0
        if self.d is not None:      # a given D(code), split evenly between 0 and 70 C
            return 32e3 + self.d(code) * (-x / 70.0)
        return 32e3 * (1 + 1e-6 * (self.slope * (code - self.best) * x + self.curvature * x * x))

    def D(self, code):
        return self(code, 0.0) - self(code, 70.0)

    def brute(self):
        values = [abs(self.D(c)) for c in range(32)]
        return int(np.argmin(values))


@pytest.mark.parametrize("slope", [3.0, -3.0])
@pytest.mark.parametrize("best", [12.3, 12.7, 0.2, 30.8, 20.5001])
def test_finds_the_best_code_in_either_direction(best, slope):
    fake = Fake(best, slope)
    r = search_tc(fake)
    assert r.railed is None
    assert r.code == Fake(best, slope).brute() == round(best)
    assert r.search_calls <= 14 and r.calls == r.search_calls + 3 == len(fake.calls) <= 17
    assert len(set(fake.calls)) == len(fake.calls)
    assert [(c, t) for c, t, _ in r.points] == fake.calls
    temps = [t for t, _ in r.drift_points]
    assert temps == [0.0, 17.5, 35.0, 52.5, 70.0]
    exact = box_drift_ppm([(t, Fake(best, slope)(r.code, t)) for t in temps])
    assert r.drift_ppm == pytest.approx(exact, rel=1e-12)
    # The quadratic term alone: 0.02 ppm/C^2 over 35^2 and 70 C, about 0.35 ppm/C, plus the residual slope.
    assert 0.3 < r.drift_ppm < 0.35 + 3 * 0.5 + 0.01


@pytest.mark.parametrize("slope", [3.0, -3.0])
@pytest.mark.parametrize("best, end", [(-0.6, 0), (-5, 0), (31.6, 31), (40, 31)])
def test_railed_search_reports_its_end(best, end, slope):
    fake = Fake(best, slope)
    r = search_tc(fake)
    assert r.railed == end and r.code == end
    assert sorted(r.d) == [0, 15, 31] and r.search_calls == 6 and r.calls == 9


def test_every_crossing_position_and_call_bound():
    for slope in (2.0, -2.0):
        for best in np.arange(-0.4, 31.5, 0.25):
            fake = Fake(float(best), slope)
            r = search_tc(fake)
            assert r.code == Fake(float(best), slope).brute(), (best, slope)
            assert r.calls <= 17 and len(set(fake.calls)) == len(fake.calls)


def test_non_monotonic_fails():
    # D rises with the code but code 15 is far out of line: bisection meets it on its first step.
    fake = Fake(0, d=lambda c: -20.0 if c == 15 else c - 10.0)
    with pytest.raises(SearchError, match="not monotonic") as info:
        search_tc(fake)
    assert len(info.value.points) >= 6
    # A U-shaped D with both ends on one side looks railed until the middle code is measured.
    with pytest.raises(SearchError, match="not monotonic"):
        search_tc(Fake(0, d=lambda c: (c - 8) * (c - 24) / 10.0))


def test_measure_errors_propagate_and_bad_values_fail():
    def broken(code, temp):
        raise RuntimeError("ngspice failed at code 31")

    with pytest.raises(RuntimeError, match="ngspice failed"):
        search_tc(broken)
    for bad in (float("nan"), 0.0, -1.0, None):
        with pytest.raises(SearchError, match="not a frequency"):
            search_tc(lambda code, temp, bad=bad: bad)


def test_exact_zero_and_ties():
    # D(0) = 0 exactly: code 0, not railed.
    r = search_tc(Fake(0, d=lambda c: float(c)))
    assert r.code == 0 and r.railed is None
    # Crossing halfway between 9 and 10: the lower code.
    r = search_tc(Fake(0, d=lambda c: c - 9.5))
    assert r.code == 9 and r.railed is None


# interpolate_tc: two probes, D linear in ln(1 + code)

def log_law(best, slope):
    """F(code, T) whose D = F(0) - F(70) is slope * (ln(1 + code) - ln(1 + best)), exactly."""
    def measure(code, temp):
        d = slope * (math.log1p(code) - math.log1p(best))
        return 32000.0 + d * (35.0 - temp) / 70.0
    return measure


@pytest.mark.parametrize("best", [3, 10, 17, 25])
@pytest.mark.parametrize("slope", [-400.0, 250.0])
def test_interpolation_finds_the_code_in_both_directions(best, slope):
    calls = []

    def measure(code, temp):
        calls.append((code, temp))
        return log_law(best, slope)(code, temp)

    result = search.interpolate_tc(measure)
    assert result.code == best
    assert result.railed is None
    assert len(calls) == result.calls <= 9
    assert len(set(calls)) == len(calls)
    assert [t for t, _ in result.drift_points] == list(search.DRIFT_TEMPS)


@pytest.mark.parametrize("best,end", [(-0.9, 0), (60, 31)])
def test_interpolation_rails_outside_the_range(best, end):
    def measure(code, temp):
        d = 300.0 * (math.log1p(code) - math.log1p(best))
        return 32000.0 + d * (35.0 - temp) / 70.0

    result = search.interpolate_tc(measure)
    assert result.railed == end and result.code == end


def test_interpolation_fails_when_the_code_does_not_act():
    with pytest.raises(search.SearchError):
        search.interpolate_tc(lambda code, temp: 32000.0 + 10.0 * (35.0 - temp))


def test_interpolation_passes_errors_and_bad_values_on():
    def broken(code, temp):
        raise RuntimeError("ngspice died")

    with pytest.raises(RuntimeError, match="ngspice died"):
        search.interpolate_tc(broken)
    with pytest.raises(search.SearchError):
        search.interpolate_tc(lambda code, temp: float("nan"))


def test_interpolation_box_drift_is_the_known_one():
    # D crosses at code 10; a bow of 0.1% at both ends, equal at 0 and 70 C, sets the box
    def measure(code, temp):
        tilt = 1e-3 * (math.log1p(code) - math.log1p(10)) * (35.0 - temp) / 70.0
        return 32000.0 * (1 + tilt + 1e-3 * ((temp - 35.0) / 35.0) ** 2)

    result = search.interpolate_tc(measure)
    assert result.code == 10 and result.railed is None
    assert result.drift_ppm == pytest.approx(1e6 * 1e-3 / 1.0005 / 70, rel=1e-6)


def test_a_railed_interpolation_runs_no_drift_check():
    def measure(code, temp):
        return 32000.0 * (1 - 0.01 * temp / 70.0) * (1 + 1e-4 * code)

    result = search.interpolate_tc(measure)
    assert result.railed is not None
    assert result.calls == 4 and result.drift_points == []
    assert math.isnan(result.drift_ppm)
