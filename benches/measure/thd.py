"""Total harmonic distortion of a tone in a transient record.

Input: a wrdata table (set wr_singlescale, set wr_vecnames) with columns time
and the output, e.g.  wrdata thd.dat v(out)

The window [t0, t1] must hold a whole number of periods of f0 (within 1 % of a
period). The record is resampled onto a uniform grid there, and a least-squares
fit of an offset, a straight-line drift and the harmonics k f0 (k = 1 .. N)
gives their amplitudes A_k:

    thd_pct = 100 sqrt(A_2^2 + ... + A_N^2) / A_1

Usage:
    python3 benches/measure/thd.py FILE --f0 F0 --t0 T0 --t1 T1 [--out 'v(out)'] [--harmonics 5]
prints thd_pct, fund_v (A_1) and h2_pct, h3_pct, or nothing (exit 1) if the
fundamental is absent, or nothing (exit 2) if the input is bad.
"""
import argparse
import sys

import numpy as np

import wrtable
from wrtable import MeasureError, NoFigure


def harmonics(t, y, f0, t0, t1, count=5, per_period=256):
    """Amplitudes A_1 .. A_count of y over [t0, t1]."""
    if f0 <= 0 or count < 2:
        raise MeasureError("f0 must be positive and at least two harmonics fitted")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is not inside the record [{t[0]:g}, {t[-1]:g}] s")
    periods = (t1 - t0) * f0
    if periods < 1 or abs(periods - round(periods)) > 0.01:
        raise MeasureError(f"window holds {periods:.3f} periods of {f0:g} Hz, not a whole number")
    k = (t >= t0) & (t <= t1)
    if k.sum() < 4 * count * round(periods):
        raise MeasureError(f"window holds {k.sum()} samples, too few for {count} harmonics")
    n = int(round(periods)) * per_period
    grid = t0 + (t1 - t0) * np.arange(n) / n
    v = np.interp(grid, t, y)
    phase = 2 * np.pi * f0 * (grid - t0)
    columns = [np.ones(n), (grid - t0) / (t1 - t0)]
    for h in range(1, count + 1):
        columns += [np.cos(h * phase), np.sin(h * phase)]
    coef, *_ = np.linalg.lstsq(np.array(columns).T, v, rcond=None)
    return np.hypot(coef[2::2], coef[3::2])


def thd(t, y, f0, t0, t1, count=5):
    """(thd_pct, amplitudes)."""
    a = harmonics(t, y, f0, t0, t1, count)
    if a[0] <= 1e-9:
        raise NoFigure(f"no fundamental at {f0:g} Hz in the window")
    return 100 * np.sqrt(np.sum(a[1:] ** 2)) / a[0], a


def main():
    p = argparse.ArgumentParser(prog="thd.py", description="harmonic distortion of a tone")
    p.add_argument("file")
    p.add_argument("--f0", type=float, required=True, help="fundamental (Hz)")
    p.add_argument("--t0", type=float, required=True, help="window start (s)")
    p.add_argument("--t1", type=float, required=True, help="window end (s)")
    p.add_argument("--out", default="v(out)", help="output column")
    p.add_argument("--harmonics", type=int, default=5, help="highest harmonic fitted")
    args = p.parse_args()
    names, data = wrtable.read_time(args.file)
    y = wrtable.column(names, data, args.out, args.file)
    pct, a = thd(data[:, 0], y, args.f0, args.t0, args.t1, args.harmonics)
    print(f"thd_pct = {pct:.4g}")
    print(f"fund_v = {a[0]:.4g}")
    print(f"h2_pct = {100 * a[1] / a[0]:.4g}")
    print(f"h3_pct = {100 * a[2] / a[0]:.4g}")


if __name__ == "__main__":
    sys.exit(wrtable.cli(main, "thd"))
