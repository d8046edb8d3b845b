"""Draws the datasheet's plots from a signoff run's tables (A1 extracted, the other blocks schematic).

    signoff run signoff/juramp.toml && python3 doc/plots.py

Reads build/signoff/juramp/spec/{ac,wakeup,record}/CORNER/*.dat (written by the benches' wrdata)
and writes doc/ac.png, doc/wakeup_tt.png and doc/record_tt.png. The PNGs are generated: edit
this script, not them. Needs matplotlib (pip install matplotlib), for the docs only.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/juramp/spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def table(path):
    if not path.exists():
        sys.exit(f"{path} is missing: run signoff run signoff/juramp.toml first")
    with path.open() as f:
        names = f.readline().split()
    return names, np.loadtxt(path, skiprows=1)


def ac():
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        _, d = table(RUN / "ac" / corner / "ac.dat")
        ax.semilogx(d[:, 0], d[:, 1], label=corner)
    ax.set(xlabel="frequency (Hz)", ylabel="gain, tissue to out (dB)", ylim=(0, 45), xlim=(1e-3, 1e7),
           title="juramp gain (A1 extracted, ac bench)")
    ax.axvspan(300, 10e3, color="0.9")
    ax.grid(True, which="both", lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(ROOT / "doc/ac.png")


def wakeup():
    names, d = table(RUN / "wakeup" / "tt" / "wakeup.dat")
    t = d[:, 0] * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    signals = ("pd", "park", "fs_r", "fs_c", "fs_m")
    for k, name in enumerate(signals):
        a1.plot(t, d[:, names.index(f"v({name})")] + 2.2 * (len(signals) - 1 - k), label=name)
    a1.set(ylabel="logic (offset)", yticks=[])
    a1.legend(loc="right", fontsize=7)
    a2.plot(t, d[:, names.index("v(out)")] * 1e3)
    a2.set(xlabel="time (us)", ylabel="out (mV)", xlim=(0, 480), ylim=(750, 1100))
    a1.set_title("wake-up at tt (A1 extracted, wakeup bench)", fontsize=10)
    a2.annotate("100 uV tissue step", (400, 905), (300, 1000), fontsize=8, arrowprops={"arrowstyle": "->"})
    for a in (a1, a2):
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/wakeup_tt.png")


def record():
    names, d = table(RUN / "record" / "tt" / "record.dat")
    t = d[:, 0] * 1e3
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    a1.plot(t, d[:, 1] * 1e6)
    a1.set(ylabel="tissue (uV)")
    a2.plot(t, d[:, 2] * 1e3)
    a2.set(xlabel="time (ms)", ylabel="out (mV)", ylim=(880, 920))
    a1.set_title("record at tt: wake-up, then three spikes (A1 extracted, record bench)", fontsize=10)
    for a in (a1, a2):
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/record_tt.png")


if __name__ == "__main__":
    ac()
    wakeup()
    record()
