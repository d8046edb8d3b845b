"""Draws the datasheet's plots from signoff runs (A1 extracted, the other blocks schematic).

    signoff run signoff/juramp.toml
    signoff sim benches/plots/juramp_plots.toml noise_density thd_sweep --corner tt,ss_cold,ff_hot --out build/plots
    python3 doc/plots.py

`make plots` runs the last two. The script reads the tables that the benches write with wrdata
(ac and wakeup from the channel's run, noise_density and thd_sweep from the plots' run) and writes
doc/ac.png, doc/noise.png, doc/wakeup.png and doc/thd.png. The PNGs are generated: edit this script,
not them. Needs matplotlib, for the docs only.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/measure"))
import thd  # noqa: E402
import wrtable  # noqa: E402

RUN = ROOT / "build/signoff/juramp/spec"
PLOTS = ROOT / "build/plots/spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]
AMPLITUDES_MV = [100, 200, 300, 400, 500, 600, 700]
STEPS = [("v(park)", "SETTLE"), ("v(fs_r)", "RELEASE"), ("v(fs_c)", "SOFT"), ("v(fs_m)", "RECORD")]


def table(path):
    try:
        return wrtable.read(path)
    except wrtable.MeasureError as e:
        sys.exit(f"plots.py: {e}; run the signoff runs in this script's docstring first")


def column(names, data, name):
    return data[:, names.index(name)]


def first_fall(t, v, level, after):
    k = np.nonzero((t > after) & (v < level))[0]
    if len(k) == 0:
        sys.exit(f"plots.py: no fall after {after * 1e6:.1f} us")
    return t[k[0]]


def ac():
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        names, d = table(RUN / "ac" / corner / "ac.dat")
        ax.semilogx(d[:, 0], d[:, 1], label=corner)
    ax.set(xlabel="frequency (Hz)", ylabel="gain, tissue to out (dB)", ylim=(0, 45), xlim=(1e-3, 1e7),
           title="gain (ac bench)")
    ax.axvspan(300, 10e3, color="0.9")
    ax.grid(True, which="both", lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(ROOT / "doc/ac.png")


def noise():
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        names, d = table(PLOTS / "noise_density" / corner / "noise_density.dat")
        ax.loglog(d[:, 0], column(names, d, "inoise_spectrum") * 1e9, label=corner)
    ax.set(xlabel="frequency (Hz)", ylabel="input-referred noise (nV/√Hz)", xlim=(0.1, 1e5),
           title="input-referred noise density, recording (noise_density bench)")
    ax.axvspan(300, 10e3, color="0.9")
    ax.grid(True, which="both", lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(ROOT / "doc/noise.png")


def wakeup():
    fig, axes = plt.subplots(len(CORNERS), 1, figsize=(6, 6), dpi=100, sharex=True)
    for ax, corner in zip(axes, CORNERS):
        names, d = table(RUN / "wakeup" / corner / "wakeup.dat")
        t = d[:, 0]
        vdd = column(names, d, "v(pd)")[0]
        t_pd = first_fall(t, column(names, d, "v(pd)"), vdd / 2, t[0])
        out = column(names, d, "v(out)")
        ax.plot((t - t_pd) * 1e6, out * 1e3, lw=0.8)
        for k, (name, state) in enumerate(STEPS):
            at = (first_fall(t, column(names, d, name), vdd / 2, t_pd) - t_pd) * 1e6
            ax.axvline(at, color="0.5", lw=0.6, ls="--")
            ax.text(at + 1, 0.05 + 0.45 * (k % 2), state, transform=ax.get_xaxis_transform(), fontsize=7,
                    rotation=90, va="bottom")
        rest = out[(t > t_pd + 180e-6) & (t < t_pd + 240e-6)].mean() * 1e3
        ax.axhspan(rest - 5, rest + 5, color="0.9")
        ax.set(ylabel=f"out (mV), {corner}", ylim=(rest - 40, rest + 40), xlim=(-20, 250))
        ax.grid(True, lw=0.3)
    axes[0].set_title("wake-up from pd's fall, fs_count 80 (wakeup bench)", fontsize=10)
    axes[-1].set_xlabel("time from pd's fall (us)")
    fig.tight_layout()
    fig.savefig(ROOT / "doc/wakeup.png")


def thd_sweep():
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        amplitude, distortion = [], []
        for mv in AMPLITUDES_MV:
            names, d = table(PLOTS / "thd_sweep" / corner / f"thd_{mv}.dat")
            pct, a = thd.thd(d[:, 0], column(names, d, "v(out)"), 1e3, 2e-3, 5e-3)
            amplitude.append(a[0])
            distortion.append(pct)
        ax.semilogy(amplitude, distortion, "o-", label=corner)
        above = [k for k, pct in enumerate(distortion) if pct >= 1]
        if above and above[0] > 0:
            k = above[0]
            at = np.interp(0, np.log([distortion[k - 1], distortion[k]]), [amplitude[k - 1], amplitude[k]])
            print(f"thd 1 % at {at:.3f} V output amplitude, {corner}")
        else:
            print(f"thd 1 % not crossed inside the sweep, {corner}")
    ax.axhline(1, color="0.5", lw=0.6, ls="--")
    ax.set(xlabel="output amplitude at 1 kHz (V)", ylabel="THD (%)", title="harmonic distortion (thd_sweep bench)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(ROOT / "doc/thd.png")


if __name__ == "__main__":
    ac()
    noise()
    wakeup()
    thd_sweep()
