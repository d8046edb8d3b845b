"""Tests of benches/measure/tones.py on synthetic records and a known element law."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "measure"))
import tones  # noqa: E402
from wrtable import MeasureError, NoFigure  # noqa: E402

rng = np.random.default_rng(5)
T = np.cumsum(np.concatenate(([0], rng.uniform(5e-6, 25e-6, 20000))))   # uneven, ~0.3 s


def tone(t, mean, amp, f):
    return mean + amp * np.sin(2 * np.pi * f * t + 0.3)


# window means

def test_mean_of_a_tone_over_whole_periods_is_its_offset():
    y = tone(T, 2e-15, 3e-12, 100)
    assert tones.periods_mean(T, y, 100, 0.1, 0.2) == pytest.approx(2e-15, rel=2e-3)


def test_mean_interpolates_the_window_ends():
    # the current sits 1500 times above its mean; without the ends the mean reads far off
    y = tone(T, 2e-15, 3e-12, 50)
    assert tones.window_mean(T, y, 0.1003, 0.1403) == pytest.approx(2e-15, rel=5e-3)


def test_mean_keeps_its_sign():
    assert tones.periods_mean(T, tone(T, -7e-3, 0.3, 50), 50, 0.1, 0.2) == pytest.approx(-7e-3, rel=1e-4)


def test_mean_refuses_a_window_of_part_periods():
    with pytest.raises(MeasureError):
        tones.periods_mean(T, tone(T, 0, 1, 100), 100, 0.1, 0.1055)


def test_mean_refuses_a_window_outside_the_run():
    with pytest.raises(MeasureError):
        tones.window_mean(T, tone(T, 0, 1, 100), 0.2, T[-1] + 0.01)
    with pytest.raises(MeasureError):
        tones.window_mean(T, tone(T, 0, 1, 100), 0.2, 0.1)


def test_mean_refuses_a_garbled_record():
    y = tone(T, 0, 1, 100)
    y[500] = np.nan
    with pytest.raises(MeasureError):
        tones.window_mean(T, y, 0.0, 0.1)
    with pytest.raises(MeasureError):
        tones.window_mean(T[::-1], tone(T, 0, 1, 100), 0.0, 0.1)
    with pytest.raises(MeasureError):
        tones.window_mean(T, y[:-3], 0.0, 0.1)


def test_amplitude_is_half_the_swing():
    assert tones.amplitude(T, tone(T, 0.9, 0.29, 100), 0.1, 0.2) == pytest.approx(0.29, rel=1e-3)


# offset search on a law with a known root: an uneven sinh, rectified

def law(root, scale=1e-15, rising=True):
    def g(offset):
        x = (offset - root) / 0.026
        value = scale * (math.exp(x) - math.exp(-0.5 * x))
        return value if rising else -value
    return g


def search(g, start=0.0):
    finder = tones.OffsetSearch(start)
    for count in range(1, 40):
        finder.update(g(finder.offset), g(finder.offset + finder.delta))
        if finder.found():
            return finder.offset, count
    raise AssertionError("no root in 40 steps")


@pytest.mark.parametrize("root", [87.3e-3, -3.1e-3, 0.42e-3, 0.0])
@pytest.mark.parametrize("rising", [True, False])
def test_search_finds_the_root_either_way(root, rising):
    offset, count = search(law(root, rising=rising))
    assert offset == pytest.approx(root, abs=1e-5)
    assert count < 15


def test_search_steps_no_further_than_its_limit_without_a_bracket():
    finder = tones.OffsetSearch(0.0, max_step=0.05)
    g = law(0.3)
    finder.update(g(0.0), g(finder.delta))
    assert finder.offset == pytest.approx(0.05)
    assert finder.low == 0.0 and finder.high is None


def test_search_bisects_a_newton_step_that_leaves_the_bracket():
    finder = tones.OffsetSearch(0.0)
    finder.low, finder.high = -0.01, 0.002
    # a flat slope throws Newton far below the bracket
    finder.update(1e-15, 1e-15 + 1e-20)
    assert finder.offset == pytest.approx((-0.01 + 0.0) / 2)


def test_search_refuses_a_flat_or_garbled_current():
    with pytest.raises(NoFigure):
        tones.OffsetSearch(0.0).update(1e-15, 1e-15)
    with pytest.raises(MeasureError):
        tones.OffsetSearch(0.0).update(float("nan"), 1e-15)


def test_search_is_not_found_before_a_step():
    assert not tones.OffsetSearch(0.0).found()


# settling and the channel's combination

def test_settle_volts_is_the_drift_over_the_slope():
    # slope 1e-15 A per 0.5 mV; a drift of 2e-18 A is 1 uV, either way round
    assert tones.settle_volts(1e-17, 1.2e-17, 1e-17, 1.01e-15, 0.5e-3) == pytest.approx(1e-6)
    assert tones.settle_volts(1.2e-17, 1e-17, 1e-17, 1.01e-15, 0.5e-3) == pytest.approx(1e-6)


def test_settle_volts_refuses_a_flat_slope():
    with pytest.raises(NoFigure):
        tones.settle_volts(1e-17, 2e-17, 1e-17, 1e-17, 0.5e-3)


def test_out_follows_r_eq_and_x_follows_out_less_r_f():
    assert tones.out_shift(0.7e-3, 87.3e-3) == pytest.approx(86.6e-3)
    assert tones.out_shift(87.3e-3, 0.7e-3) == pytest.approx(-86.6e-3)
    # R_f's offset rising less than R_eq's leaves x above its rest, by the difference
    assert tones.x_shift(0.7e-3, 87.3e-3, 0.6e-3, 80.6e-3) == pytest.approx(6.6e-3)
    assert tones.x_shift(0.6e-3, 80.6e-3, 0.7e-3, 87.3e-3) == pytest.approx(-6.6e-3)
