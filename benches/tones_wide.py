"""tones_wide: out's mean shift under a low-frequency tissue tone in wide mode, from the
pseudo-resistor's rectified offset at every corner and from a channel transient where the servo
settles within one."""
import math
import os
import sys
from pathlib import Path

from spicerun import BenchError, ngspice, value

sys.path.insert(0, str(Path(__file__).resolve().parent / "measure"))
import tones  # noqa: E402
import wrtable  # noqa: E402

TONES = ((50, 1e-3), (100, 2.5e-3))   # Hz, tissue amplitude
ELEMENTS = ("eq", "f")

# element runs: whole periods of both tones, the last window against an earlier one
EL_STEP = 20e-6
EL_LENGTH = 1.2
EL_WINDOW = 0.2
EL_EARLY = 0.6
# the search's floor: at ss_cold the mean current of a 100 Hz swing repeats within ~25 uV of
# offset from window to window once settled, at reltol 1e-4
SETTLED = 100e-6
RUNS = 30

# channel runs, where the servo's time constant is under a tenth of the settling span
CH_STEP = 5e-6
CH_LENGTH = 0.16
CH_WINDOW = 0.04
CH_F_LOW = 20.0

ROOT = Path.cwd()


def deck(title, body, rigs=()):
    lines = [f"* {title}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    if rigs:
        # the wide mode: rig_vref.inc takes the mode from .param hp
        lines += [f".include {ROOT}/cells/juramp_channel.spice", ".param hp=0"]
    lines += [f".include {ROOT}/benches/{rig}" for rig in rigs]
    return "\n".join(lines + [body, ".end", ""])


def channel_point(folder):
    """Rest levels of s and x above vss, and out's gain at the tones and at 1 kHz."""
    log = ngspice(folder, "tones_point", deck("tones_wide: recording state and gain", """
vsig tissue vref dc 0 ac 1
.control
option reltol=1e-4 abstol=1e-18 vntol=1e-9
op
let s_v = v(xdut.s) - v(sub)
let x_v = v(el) - v(sub)
print s_v x_v
ac lin 1 50 50
let gain_50 = mag(v(out))
print gain_50
ac lin 1 100 100
let gain_100 = mag(v(out))
print gain_100
ac lin 1 1k 1k
let gain_1k = mag(v(out))
print gain_1k
.endc""", rigs=("rig_vref.inc",)))
    point = {name: value(log, name, "tones_point") for name in ("s_v", "x_v", "gain_50", "gain_100", "gain_1k")}
    if not (0 < point["gain_50"] <= point["gain_1k"] * 1.01 and 0 < point["gain_100"] <= point["gain_1k"] * 1.01):
        raise BenchError("tones_point: the gains at the tones are not those of a high-pass")
    return point


def element_runs(folder, point, swing):
    """Offsets of R_eq and R_f at rest and under each tone's swing at out, each instance searched
    for zero mean current with its well carried over from run to run."""
    levels = {"eq": point["s_v"], "f": point["x_v"]}
    swing = {0: 0.0, **swing}
    cases = [(element, f) for element in ELEMENTS for f in swing]
    searches = [tones.OffsetSearch(0.0) for _ in cases]
    # each run starts its wells where the last one ended, at the same phase: at ss_cold a well
    # takes seconds to charge to the swing's peaks
    wells = [None] * (2 * len(cases))
    for run in range(RUNS):
        lines = [f"vsub_{element} sub_{element} 0 {-levels[element]:.9g}" for element in ELEMENTS]
        for k, ((element, f), search) in enumerate(zip(cases, searches)):
            for j, offset in enumerate((search.offset, search.offset + search.delta)):
                n = 2 * k + j
                lines += [f"vma{n} 0 a{n} dc 0",
                          f"vb{n} b{n} 0 dc {offset:.9g} sin({offset:.9g} {swing[f]:.9g} {f or 50} 0)",
                          f"xe{n} a{n} b{n} sub_{element} juramp_pseudores"]
                if wells[n] is not None:
                    lines.append(f".ic v(xe{n}.m)={wells[n]:.9g}")
        count = 2 * len(cases)
        currents = " ".join(f"i(vma{n})" for n in range(count))
        well_nodes = " ".join(f"v(xe{n}.m)" for n in range(count))
        # reltol 1e-4: at 1e-3 the wells' charge balance at ss_cold moved with the time step and
        # left the mean current 15 % off; 1e-5 reads 1 % from 1e-4 there and stops on a too small
        # time step at ff_hot
        ngspice(folder, "tones_element", deck("tones_wide: the element under out's swing", "\n".join(lines) + f"""
.control
option reltol=1e-4 abstol=1e-18 vntol=1e-9
tran {EL_STEP} {EL_LENGTH} {EL_LENGTH - EL_EARLY - EL_STEP * 10} {EL_STEP}
set wr_singlescale
set wr_vecnames
wrdata tones_element.dat {currents} {well_nodes}
.endc"""))
        path = folder / "tones_element.dat"
        names, data = wrtable.read_time(path)
        t = data[:, 0]
        late, early = [], []
        for n in range(count):
            current = wrtable.column(names, data, f"i(vma{n})", path)
            late.append(tones.window_mean(t, current, EL_LENGTH - EL_WINDOW, EL_LENGTH))
            early.append(tones.window_mean(t, current, EL_LENGTH - EL_EARLY, EL_LENGTH - EL_EARLY + EL_WINDOW))
            wells[n] = wrtable.column(names, data, f"v(xe{n}.m)", path)[-1]
        settled = True
        for k, search in enumerate(searches):
            g, g_delta = late[2 * k], late[2 * k + 1]
            drift = max(tones.settle_volts(early[2 * k + j], late[2 * k + j], g, g_delta, search.delta)
                        for j in (0, 1))
            settled = settled and drift < SETTLED
            search.update(g, g_delta)
        if settled and all(search.found() for search in searches):
            return {case: search.offset for case, search in zip(cases, searches)}, run + 1
    raise BenchError(f"tones_element: the offsets did not settle within {RUNS} runs")


def channel_run(folder, f, amp):
    """out's and x's means over the last window against the recording state's, and the walk from the
    window before."""
    log = ngspice(folder, f"tones_channel_{f}", deck(f"tones_wide: {f} Hz through the channel", f"""
vsig tissue vref dc 0 sin(0 {amp} {f} 0)
.control
op
let out_rest = v(out)
let x_rest = v(el)
print out_rest x_rest
tran {CH_STEP} {CH_LENGTH} {CH_LENGTH - 2 * CH_WINDOW - 10 * CH_STEP} {CH_STEP}
set wr_singlescale
set wr_vecnames
wrdata tones_channel_{f}.dat v(out) v(el)
.endc""", rigs=("rig.inc", "ctl_record.inc")))
    out_rest = value(log, "out_rest", f"tones_channel_{f}")
    x_rest = value(log, "x_rest", f"tones_channel_{f}")
    path = folder / f"tones_channel_{f}.dat"
    names, data = wrtable.read_time(path)
    t = data[:, 0]
    out = wrtable.column(names, data, "v(out)", path)
    x = wrtable.column(names, data, "v(el)", path)
    t1 = CH_LENGTH
    t0 = t1 - CH_WINDOW
    out_late = tones.periods_mean(t, out, f, t0, t1)
    out_early = tones.periods_mean(t, out, f, t0 - CH_WINDOW, t0)
    return {"shift": out_late - out_rest, "xshift": tones.periods_mean(t, x, f, t0, t1) - x_rest,
            "walk": out_late - out_early, "amp": tones.amplitude(t, out, t0, t1)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    point = channel_point(folder)
    swing = {f: amp * point[f"gain_{f}"] for f, amp in TONES}
    offsets, runs = element_runs(folder, point, swing)
    element = {}
    for f, amp in TONES:
        element[f] = tones.out_shift(offsets[("eq", 0)], offsets[("eq", f)])
        xshift = tones.x_shift(offsets[("eq", 0)], offsets[("eq", f)], offsets[("f", 0)], offsets[("f", f)])
        print(f"wide_element_amp_{f}hz_v = {swing[f]:.4g}")
        print(f"wide_element_shift_{f}hz_mv = {element[f] * 1e3:.4g}")
        print(f"wide_element_xshift_{f}hz_mv = {xshift * 1e3:.4g}")
    print(f"wide_rest_mv = {offsets[('eq', 0)] * 1e3:.4g}")
    print(f"wide_element_runs = {runs}")

    # the one-pole high-pass's corner from the gain at 50 Hz against 1 kHz
    ratio = point["gain_1k"] / point["gain_50"]
    f_low = 50 * math.sqrt(max(ratio * ratio - 1, 0))
    if f_low < CH_F_LOW:
        for f, amp in TONES:
            print(f"wide_shift_{f}hz_mv = {element[f] * 1e3:.4g}")
        return

    channel = {}
    for f, amp in TONES:
        run = channel_run(folder, f, amp)
        channel[f] = run
        print(f"wide_chan_amp_{f}hz_v = {run['amp']:.4g}")
        print(f"wide_chan_xshift_{f}hz_mv = {run['xshift'] * 1e3:.4g}")
        print(f"wide_chan_walk_{f}hz_mv = {run['walk'] * 1e3:.4g}")
        print(f"wide_shift_{f}hz_mv = {run['shift'] * 1e3:.4g}")

    # the element again at the channel run's own swing, which near f_low departs from the .ac one
    offsets, _ = element_runs(folder, point, {f: channel[f]["amp"] for f in channel})
    for f, amp in TONES:
        shift = tones.out_shift(offsets[("eq", 0)], offsets[("eq", f)])
        print(f"wide_chan_element_shift_{f}hz_mv = {shift * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wrtable.MeasureError, wrtable.NoFigure) as error:
        print(f"tones_wide: no figure: {error}", file=sys.stderr)
        sys.exit(1)
