"""Rectified tones: window means of a transient, and the search for the offset that a tone across
the pseudo-resistor leaves at zero mean current."""
import math

import numpy as np

from wrtable import MeasureError, NoFigure

MIN_POINTS = 8


def window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1], its two ends interpolated.

    The ends matter: a tone's capacitive current is a thousand times the rectified one, and a
    window that stops one sample short of a whole period reads that sample's share as current."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if len(t) != len(y) or len(t) < 2 or not np.all(np.isfinite(y)) or np.any(np.diff(t) <= 0):
        raise MeasureError("the run is not a finite record over increasing time")
    if not (t0 < t1) or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is not inside the run, [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s holds fewer than {MIN_POINTS} points")
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(ys, ts) / (t1 - t0))


def periods_mean(t, y, f, t0, t1):
    """window_mean over a window that must hold whole periods of f."""
    count = (t1 - t0) * f
    if count < 0.5 or abs(count - round(count)) > 1e-6:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is {count:.4g} periods of {f:g} Hz, not a whole number")
    return window_mean(t, y, t0, t1)


def amplitude(t, y, t0, t1):
    """Half of y's peak-to-peak within [t0, t1]."""
    t = np.asarray(t, float)
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s holds fewer than {MIN_POINTS} points")
    part = np.asarray(y, float)[inside]
    return float((part.max() - part.min()) / 2)


class OffsetSearch:
    """The DC offset across the element at which its mean current is zero.

    Each run gives the mean current g at the offset and at the offset plus delta; the next offset
    is Newton's, kept inside the bracket that the signs of g have set so far, and at most
    max_step from the last where no bracket exists yet. Found once a step is below tol."""

    def __init__(self, start, delta=0.5e-3, tol=5e-6, max_step=0.05):
        self.offset = start
        self.delta = delta
        self.tol = tol
        self.max_step = max_step
        self.low = None
        self.high = None
        self.last_step = math.inf

    def found(self):
        return abs(self.last_step) < self.tol

    def update(self, g, g_delta):
        if not (math.isfinite(g) and math.isfinite(g_delta)):
            raise MeasureError("a mean current is not finite")
        slope = (g_delta - g) / self.delta
        if slope == 0:
            raise NoFigure(f"the mean current does not change with the offset at {self.offset:g} V")
        if g == 0:
            self.last_step = 0.0
            return self.offset
        rising = slope > 0
        if (g > 0) == rising:
            self.high = self.offset
        else:
            self.low = self.offset
        step = -g / slope
        target = self.offset + step
        if self.low is not None and self.high is not None:
            if not (self.low < target < self.high):
                target = (self.low + self.high) / 2
        elif abs(step) > self.max_step:
            target = self.offset + math.copysign(self.max_step, step)
        self.last_step = target - self.offset
        self.offset = target
        return target


def settle_volts(g_early, g_late, g, g_delta, delta):
    """How far the zero-current offset moved between two windows of one run, in volts: the change of
    the mean current over the local slope."""
    slope = (g_delta - g) / delta
    if slope == 0 or not math.isfinite(slope) or not math.isfinite(g_late - g_early):
        raise NoFigure("no slope to turn the mean current's drift into an offset")
    return abs(g_late - g_early) / abs(slope)


def out_shift(eq_rest, eq_tone):
    """out's mean against s follows R_eq's offset: the servo holds R_eq's mean current at zero."""
    return eq_tone - eq_rest


def x_shift(eq_rest, eq_tone, f_rest, f_tone):
    """x's mean follows out's less R_f's offset: nothing else carries DC into x."""
    return out_shift(eq_rest, eq_tone) - (f_tone - f_rest)
