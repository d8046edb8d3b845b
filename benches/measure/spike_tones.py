"""Spikes riding on a low-frequency tissue tone, from the records of the tones_spike bench.

Input: one wrdata table a run (set wr_singlescale, set wr_vecnames) with columns time,
v(spike) (the spike source alone, tissue less the tone), v(vref) and v(out), the first with no tone and
the others each with one tone at the frequency named on the command line, all with the same
spike train. Over the window from t0 to each record's end, which the bench makes whole periods of
its tone:

    range  max |out - vref| over the window (V)
    shift  mean(out) with the tone less mean(out) with none (mV)
    gain   20 log10 of the spikes' peak-to-peak at out over theirs at the source, each spike
           measured on out less a least-squares fit of the tone (its first three harmonics, an
           offset and a slope) to the samples outside the spikes (dB)

and over the tones, each the worst: spike_tone_range_v, spike_tone_shift_mv (largest magnitude,
with its sign) and spike_tone_gain_db (largest magnitude of the gain with a tone less the gain
with none, with its sign).

Usage:
    python3 benches/measure/spike_tones.py NONE.dat F1:FILE1 F2:FILE2 ... --t0 10e-3 [--width 0.8e-3] [--guard 0.3e-3]
"""
import argparse
import sys

import numpy as np

import wrtable
from wrtable import MeasureError, NoFigure


def spike_onsets(t, spike, t0, t1, level=1e-6):
    """Times at which the spike source leaves zero, inside [t0, t1]."""
    active = np.abs(spike) > level
    k = np.nonzero(active[1:] & ~active[:-1])[0] + 1
    onsets = t[k]
    return onsets[(onsets >= t0) & (onsets <= t1)]


def tone_residual(t, out, freq, mask):
    """out less its least-squares fit of a tone at freq (three harmonics), an offset and a slope,
    fitted on the samples where mask is true."""
    columns = [np.ones_like(t), t - t.mean()]
    if freq > 0:
        for n in (1, 2, 3):
            phase = 2 * np.pi * n * freq * t
            columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    coef, *_ = np.linalg.lstsq(basis[mask], out[mask], rcond=None)
    return out - basis @ coef


def spike_gain_db(t, spike, out, freq, t0, t1, width, guard):
    """Gain of the spikes' peak-to-peak from the source to out over [t0, t1], in dB."""
    onsets = spike_onsets(t, spike, t0, t1 - width - guard)
    if len(onsets) < 2:
        raise NoFigure(f"fewer than two spikes in [{t0:g}, {t1:g}] s")
    inside = (t >= t0) & (t <= t1)
    tw, sw, ow = t[inside], spike[inside], out[inside]
    quiet = np.ones_like(tw, dtype=bool)
    for onset in onsets:
        quiet &= ~((tw >= onset - guard) & (tw <= onset + width + guard))
    if quiet.sum() < 20:
        raise NoFigure("too few samples outside the spikes to fit the tone")
    residual = tone_residual(tw, ow, freq, quiet)
    ratios = []
    for onset in onsets:
        span = (tw >= onset) & (tw <= onset + width + guard)
        source = np.ptp(sw[span])
        if source <= 0:
            raise NoFigure(f"the spike at {onset:g} s has no height at the source")
        ratios.append(np.ptp(residual[span]) / source)
    return 20 * np.log10(np.mean(ratios))


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no values to pick the worst of")
    return max(values, key=abs)


def measure(none, tones, t0, width=0.8e-3, guard=0.3e-3):
    """none: (t, spike, vref, out) with no tone; tones: {freq: (t, spike, vref, out)}. Returns the three
    worst figures and the per-tone figures."""
    if not tones:
        raise MeasureError("no tone records")
    t, spike, _, out = none
    t1 = t[-1]
    if not (t[0] <= t0 < t1):
        raise MeasureError(f"t0 = {t0:g} s is not inside the no-tone record")
    rest = out[(t >= t0) & (t <= t1)].mean()
    gain_none = spike_gain_db(t, spike, out, 0.0, t0, t1, width, guard)
    per_tone = {}
    for freq, (t, spike, vref, out) in sorted(tones.items()):
        t1 = t[-1]
        if not (t[0] <= t0 < t1):
            raise MeasureError(f"t0 = {t0:g} s is not inside the {freq:g} Hz record")
        window = (t >= t0) & (t <= t1)
        per_tone[freq] = (np.max(np.abs(out[window] - vref[window])),
                          (out[window].mean() - rest) * 1e3,
                          spike_gain_db(t, spike, out, freq, t0, t1, width, guard) - gain_none)
    return (max(v[0] for v in per_tone.values()), worst([v[1] for v in per_tone.values()]),
            worst([v[2] for v in per_tone.values()]), gain_none, per_tone)


def load(path):
    names, data = wrtable.read_time(path)
    return (data[:, 0], wrtable.column(names, data, "v(spike)", path),
            wrtable.column(names, data, "v(vref)", path), wrtable.column(names, data, "v(out)", path))


def main():
    p = argparse.ArgumentParser(prog="spike_tones.py", description="spikes riding on tissue tones")
    p.add_argument("none")
    p.add_argument("tones", nargs="+", help="FREQ:FILE, one per tone")
    p.add_argument("--t0", type=float, required=True)
    p.add_argument("--width", type=float, default=0.8e-3)
    p.add_argument("--guard", type=float, default=0.3e-3)
    args = p.parse_args()
    tones = {}
    for item in args.tones:
        freq, sep, path = item.partition(":")
        try:
            tones[float(freq)] = load(path)
        except ValueError:
            raise MeasureError(f"{item!r} is not FREQ:FILE")
        if not sep:
            raise MeasureError(f"{item!r} is not FREQ:FILE")
    span, shift, gain, gain_none, per_tone = measure(load(args.none), tones, args.t0,
                                                     args.width, args.guard)
    for freq, (tone_span, tone_shift, tone_gain) in per_tone.items():
        label = f"{freq:g}".replace(".", "p")
        print(f"spike_tone_{label}hz_range_v = {tone_span:.4g}")
        print(f"spike_tone_{label}hz_shift_mv = {tone_shift:.4g}")
        print(f"spike_tone_{label}hz_gain_db = {tone_gain:.4g}")
    print(f"spike_tone_none_gain_db = {gain_none:.4g}")
    print(f"spike_tone_range_v = {span:.4g}")
    print(f"spike_tone_shift_mv = {shift:.4g}")
    print(f"spike_tone_gain_db = {gain:.4g}")


if __name__ == "__main__":
    sys.exit(wrtable.cli(main, "spike_tones"))
