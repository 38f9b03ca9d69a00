"""measure/waves.py on short sampled waveforms whose crossing times are worked out by hand (linear
interpolation between samples; times in arbitrary units)."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.waves import at, crossings, first, last, rail_level  # noqa: E402

# Up 0 -> 2, flat, down 2 -> 0, flat, up 0 -> 2: through 1 at 0.5 (up), 2.5 (down), 4.5 (up);
# through 0.5 at 0.25, 2.75, 4.25.
T = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
V = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 2.0])


@pytest.mark.parametrize("level, direction, times", [
    (1.0, 0, [0.5, 2.5, 4.5]),
    (1.0, +1, [0.5, 4.5]),
    (1.0, -1, [2.5]),
    (0.5, 0, [0.25, 2.75, 4.25]),
    (1.5, +1, [0.75, 4.75]),
    (3.0, 0, []),
    (-1.0, 0, []),
])
def test_crossings(level, direction, times):
    assert list(crossings(T, V, level, direction)) == pytest.approx(times, abs=1e-12)


@pytest.mark.parametrize("start, stop, times", [
    (0.5, np.inf, [0.5, 2.5, 4.5]),     # start is inside the window
    (0.51, np.inf, [2.5, 4.5]),
    (-np.inf, 4.5, [0.5, 2.5]),         # stop is outside it
    (1.0, 4.0, [2.5]),
    (2.6, 4.4, []),
])
def test_crossings_window(start, stop, times):
    assert list(crossings(T, V, 1.0, 0, start, stop)) == pytest.approx(times, abs=1e-12)


def test_crossing_on_a_sample_counts_once_at_that_sample():
    t = np.array([0.0, 1.0, 2.0])
    assert list(crossings(t, np.array([0.0, 1.0, 2.0]), 1.0, 0)) == pytest.approx([1.0])
    assert list(crossings(t, np.array([2.0, 1.0, 0.0]), 1.0, 0)) == pytest.approx([1.0])


def test_level_array_is_taken_point_by_point():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 2.0])
    # d = v - level = [-1, -1, +1]: rising through zero halfway from 1 to 2 (a scalar 1 gives 0.5)
    assert list(crossings(t, v, np.array([1.0, 3.0, 1.0]), +1)) == pytest.approx([1.5])
    assert list(crossings(t, v, 1.0, +1)) == pytest.approx([0.5])
    # a flat wave at 1 and a level ramping 0 -> 2 by 0.5, 1, 0.5: the wave falls below it at 1.5
    t4 = np.array([0.0, 1.0, 2.0, 3.0])
    found = crossings(t4, np.ones(4), np.array([0.0, 0.5, 1.5, 2.0]), 0)
    assert list(found) == pytest.approx([1.5])
    assert list(crossings(t4, np.ones(4), np.array([0.0, 0.5, 1.5, 2.0]), +1)) == []


def test_one_sample_has_no_crossing():
    assert crossings(np.array([0.0]), np.array([1.0]), 0.5).size == 0


@pytest.mark.parametrize("direction, start, stop, want", [
    (+1, 0.0, np.inf, 0.5),
    (+1, 0.6, np.inf, 4.5),
    (-1, 0.0, np.inf, 2.5),
    (0, 2.5, np.inf, 2.5),
    (0, 2.6, np.inf, 4.5),
    (-1, 2.6, np.inf, None),
    (+1, 0.0, 0.5, None),
])
def test_first(direction, start, stop, want):
    got = first(T, V, 1.0, direction, start, stop)
    assert got == (None if want is None else pytest.approx(want, abs=1e-12))


@pytest.mark.parametrize("direction, start, stop, want", [
    (+1, 0.0, np.inf, 4.5),
    (+1, 0.0, 4.5, 0.5),
    (0, 0.0, 4.0, 2.5),
    (-1, 0.0, 2.5, None),
    (-1, 0.0, 2.51, 2.5),
])
def test_last(direction, start, stop, want):
    got = last(T, V, 1.0, direction, start, stop)
    assert got == (None if want is None else pytest.approx(want, abs=1e-12))


@pytest.mark.parametrize("time, want", [
    (0.0, 0.0), (0.25, 0.5), (1.5, 2.0), (2.75, 0.5), (4.5, 1.0), (5.0, 2.0),
    (-1.0, 0.0),   # before the first sample: the first value
    (9.0, 2.0),    # after the last sample: the last value (np.interp holds the ends)
])
def test_at(time, want):
    got = at(T, V, time)
    assert isinstance(got, float)
    assert got == pytest.approx(want, abs=1e-12)


def test_rail_level_scalars():
    assert rail_level(0.0, 1.8, 0.1) == pytest.approx(0.18)
    assert rail_level(0.0, 1.8, 0.9) == pytest.approx(1.62)
    assert rail_level(0.15, 1.65, 0.5) == pytest.approx(0.9)


def test_rail_level_follows_bounced_rails():
    lo = np.array([0.0, 0.075, 0.15, 0.15, 0.0])
    hi = np.array([1.8, 1.725, 1.65, 1.65, 1.8])
    assert rail_level(lo, hi, 0.1) == pytest.approx([0.18, 0.24, 0.30, 0.30, 0.18], abs=1e-12)
    assert rail_level(lo, hi, 0.9) == pytest.approx([1.62, 1.56, 1.50, 1.50, 1.62], abs=1e-12)
    # symmetric bounce keeps the middle of the swing at VDD / 2
    assert rail_level(lo, hi, 0.5) == pytest.approx([0.9] * 5, abs=1e-12)


def test_rising_edge_between_bounced_rails():
    # A signal rising from the bounced VSS (0.15) to the bounced VDD (1.65) over 0..1 passes 10 % of its
    # swing at 0.1 and 90 % at 0.9; against fixed levels (0.18, 1.62) it would be 0.02 and 0.98.
    t = np.array([0.0, 1.0])
    lo, hi = np.full(2, 0.15), np.full(2, 1.65)
    v = np.array([0.15, 1.65])
    assert first(t, v, rail_level(lo, hi, 0.1), +1, 0.0) == pytest.approx(0.1, abs=1e-12)
    assert first(t, v, rail_level(lo, hi, 0.9), +1, 0.0) == pytest.approx(0.9, abs=1e-12)
    assert first(t, v, 0.18, +1, 0.0) == pytest.approx(0.02, abs=1e-12)
