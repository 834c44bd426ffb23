"""TC code from two probes, on D laws with a known crossing."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from search import LINEAR_LAW, LOG_LAW, SearchError, balanced_law, crossing_code  # noqa: E402


@pytest.mark.parametrize("crossing", [3.2, 12.7, 20.5001, 28.4])
@pytest.mark.parametrize("slope", [40.0, -40.0])
def test_linear_law_finds_the_nearest_code(crossing, slope):
    print(f"checking a linear D crossing at {crossing} with slope {slope}")
    d = {c: slope * (c - crossing) for c in (8, 23)}
    assert crossing_code(d, LINEAR_LAW) == (round(crossing), None)
    # probes given the other way round
    assert crossing_code(dict(reversed(list(d.items()))), LINEAR_LAW) == (round(crossing), None)


@pytest.mark.parametrize("crossing", [2.4, 11.6, 25.3])
def test_log_law_finds_the_nearest_code(crossing):
    print(f"checking a logarithmic D crossing at {crossing}")
    d = {c: 300.0 * (math.log1p(c) - math.log1p(crossing)) for c in (6, 14)}
    assert crossing_code(d, LOG_LAW) == (round(crossing), None)


def test_the_law_matters():
    print("checking that a logarithmic D read as linear lands elsewhere")
    d = {c: 300.0 * (math.log1p(c) - math.log1p(25.3)) for c in (6, 14)}
    assert crossing_code(d, LINEAR_LAW)[0] == 20


@pytest.mark.parametrize("crossing, end", [(-3.0, 0), (40.0, 31), (31.6, 31), (-0.6, 0)])
def test_a_crossing_off_the_codes_is_railed(crossing, end):
    print(f"checking that a crossing at {crossing} rails at {end}")
    d = {c: 25.0 * (c - crossing) for c in (8, 23)}
    assert crossing_code(d, LINEAR_LAW) == (end, end)


def test_a_crossing_just_inside_is_not_railed():
    assert crossing_code({8: 25.0 * (8 - 31.4), 23: 25.0 * (23 - 31.4)}) == (31, None)


@pytest.mark.parametrize("d", [{8: 5.0, 23: 5.0}, {8: 1.0}, {8: 1.0, 12: 2.0, 23: 3.0}, {8: math.nan, 23: 1.0}])
def test_bad_probes_fail(d):
    with pytest.raises(SearchError):
        crossing_code(d)


@pytest.mark.parametrize("crossing", [3.4, 15.3, 27.6])
def test_balanced_law_finds_the_nearest_code(crossing):
    print(f"checking a two-sided array's D crossing at {crossing}")
    forward, inverse = law = balanced_law(14)
    assert inverse(forward(7.25)) == pytest.approx(7.25)
    assert forward(15.5) == pytest.approx(0.0)
    d = {c: -120.0 * (forward(c) - forward(crossing)) for c in (8, 23)}
    assert crossing_code(d, law) == (round(crossing), None)
