"""wakeup: the wake-up from power-down in either mode, its time, residual and frozen-noise estimate, or hp
changed while recording; a command bench."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

from spicerun import BenchError, ngspice, value

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "measure"))
import wake  # noqa: E402
import wrtable  # noqa: E402

T_PD = 60e-6       # pd's fall: 60 us of settled power-down first (the electrode charges through P1)
T_STEP = 400e-6    # tissue step, after the wake-up window
T_END = 480e-6
STEP = 100e-6
# spike mode: the step after ready decays with the servo's time constant, near a millisecond,
# fitted over 0.1-1.2 ms after the step
T_END_SPIKE = T_STEP + 1.3e-3
TAU_WINDOW = (0.1e-3, 1.2e-3)
# the mode changes while recording: wide to spike at T_UP, back at T_DOWN, each a re-run of
# SETTLE, RELEASE and SOFT (about 147 us)
T_UP = 260e-6
T_DOWN = 520e-6
T_END_CHANGE = 720e-6
# a long power-down: T_LONG at the OFF levels from the recording state, long enough for every
# node to reach the state that a power-down of any length leaves, then the usual wake
T_LONG = 10.0
# in spike mode the tissue step after a long power-down waits until 1.29 ms after ready: a bias that
# returns slowly at the wake moves out hundreds of microseconds after ready, so the 5 mV band is
# judged over that long
T_STEP_LONG_SPIKE = 1.5e-3
OP_BAND = 20e-3   # out in the SOFT and RELEASE operating points may sit this far from V_DC
RIG_NODES = {"el", "el_i", "out", "vref", "vref_dut", "ibias", "en", "park", "fs_r", "fs_c", "fs_m", "hp_on"}

ROOT = Path.cwd()
def deck(title, body, rig="rig.inc", hp=0):
    return "\n".join([f"* {title}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
                      f".include {ROOT}/cells/juramp_channel.spice",
                      f".param hp={hp}", f".include {ROOT}/benches/{rig}", body, ".end", ""])


def initial_state(log):
    """.ic lines for the transient from the recording state's .op (print all between the start_state
    markers, ground on the reference): every node of the channel and the rig nodes that no source
    drives, each taken against sub, which is vss."""
    found = re.search(r"(?ms)^start_state_begin$(.*?)^start_state_end$", log)
    if not found:
        raise BenchError("wakeup_op: printed no recording state for the transient's start")
    volts = {}
    for name, text in re.findall(r"(?m)^(\S+) = (\S+)$", found.group(1)):
        if "#" in name or not (name in RIG_NODES or name == "sub" or name.startswith("xdut.")):
            continue
        try:
            volts[name] = float(text)
        except ValueError:
            raise BenchError(f"wakeup_op: {name} = {text} is not a number")
        if not math.isfinite(volts[name]):
            raise BenchError(f"wakeup_op: {name} is not finite")
    missing = sorted((RIG_NODES | {"sub"}) - volts.keys())
    if missing or not any(name.startswith("xdut.") for name in volts):
        raise BenchError(f"wakeup_op: the recording state printed no {', '.join(missing) or 'channel node'}")
    return "\n".join(f".ic v({name})={volts[name] - volts['sub']:.9g}"
                     for name in volts if name != "sub")


def frozen_mvrms(soft_mv, release_mv, t_soft, tau_x):
    """The charge frozen when S3 opens: SOFT's own noise, and what is left after SOFT of the charge
    frozen when S2 opened, decayed over SOFT's length with the charge's relaxation time."""
    if min(soft_mv, release_mv) < 0 or not (t_soft >= 0 and tau_x > 0) \
            or not math.isfinite(soft_mv + release_mv + t_soft + tau_x):
        raise BenchError("frozen-charge inputs are not finite, non-negative figures")
    return math.hypot(soft_mv, release_mv * math.exp(-t_soft / tau_x))


def residual_3sigma(residual_mv, noise_mvrms):
    """The worst of most wake-ups: the fixed residual plus three sigma of the sampled noise."""
    if noise_mvrms < 0 or not math.isfinite(noise_mvrms + residual_mv):
        raise BenchError("residual or noise estimate is not a finite, non-negative figure")
    return abs(residual_mv) + 3 * noise_mvrms


OP_BODY = """vsig tissue vref dc 0 ac 1
.control
option reltol=1e-4 abstol=1e-18 vntol=1e-9
op
echo start_state_begin
print all
echo start_state_end
let vdc_a = v(out) - v(sub)
print vdc_a
option gmin=1e-18
op
let gmin_shift_mv = (v(out) - v(sub) - op1.vdc_a) * 1000
print gmin_shift_mv
option gmin=1e-17
op
ac lin 1 1k 1k
let gain_1k = mag(v(out))
print gain_1k
let cap_f = @c.xdut.xcf.c1[capacitance]
let cap_el = @cel[capacitance]
print cap_f cap_el
.endc"""


def recording_op(folder, hp):
    """V_DC and the recording state of the enabled channel in one mode."""
    log = ngspice(folder, f"wakeup_op_hp{hp}", deck("wakeup: V_DC of the enabled channel, RECORD levels", OP_BODY,
                                                  rig="rig_vref.inc", hp=hp))
    figures = {name: value(log, name, "wakeup_op") for name in ("vdc_a", "gmin_shift_mv", "gain_1k",
                                                                 "cap_f", "cap_el")}
    if not (0 < figures["cap_f"] < figures["cap_el"]):
        raise BenchError(f"wakeup_op: C_f = {figures['cap_f']:g} F and C_el = {figures['cap_el']:g} F make no amplifier")
    return log, figures


def wake_transient(folder, name, hp, start, t_step=T_STEP):
    """The sequencer in d_cosim powers the channel down from start (.ic lines) and wakes it at
    T_PD; the tissue steps by 100 uV at t_step. Returns the time and a column getter."""
    seq = (ROOT / "benches/seq.inc").read_text().replace("$ROOT", str(ROOT))
    ngspice(folder, name, deck("wakeup: sequencer in d_cosim wakes the channel", seq + f"""
vpd pd_s 0 pwl(0 {{vdd}} {T_PD} {{vdd}} {T_PD + 5e-9} 0)
rpd pd_s pd 1k
vhp hp_s 0 {{vdd*{hp}}}
vsig tissue vref pwl(0 0 {t_step} 0 {t_step + 1e-6} {STEP})
{start}
.control
tran 0.1u {t_step + (T_END_SPIKE if hp else T_END) - T_STEP}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(pd) v(park) v(fs_r) v(fs_c) v(fs_m) v(ready) v(out)
.endc"""))
    names, data = wrtable.read_time(folder / f"{name}.dat")
    return data[:, 0], lambda column: wrtable.column(names, data, column, folder / f"{name}.dat")


def last_point(path):
    """.ic lines from the last point of an ascii rawfile: each node voltage of the channel and the
    rig nodes that no source drives, taken against sub, as initial_state does."""
    try:
        lines = path.read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split("\t")[2] for k in range(count)]
        values = lines.index("Values:")
    except (OSError, StopIteration, ValueError, IndexError):
        raise BenchError(f"{path.name}: not an ascii rawfile with its variables and values")
    rows = [line for line in lines[values + 1:] if line.strip()]
    if len(rows) < count or len(rows) % count:
        raise BenchError(f"{path.name}: {len(rows)} value lines for {count} variables")
    try:
        last = [float(line.split()[-1]) for line in rows[-count:]]
    except ValueError:
        raise BenchError(f"{path.name}: its last point is not numbers")
    volts = {}
    for name, volt in zip(names, last):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node and "#" not in node and (node in RIG_NODES or node == "sub" or node.startswith("xdut.")):
            if not math.isfinite(volt):
                raise BenchError(f"{path.name}: {node} is not finite")
            volts[node] = volt
    missing = sorted((RIG_NODES | {"sub"}) - volts.keys())
    if missing or not any(node.startswith("xdut.") for node in volts):
        raise BenchError(f"{path.name}: the last point has no {', '.join(missing) or 'channel node'}")
    return "\n".join(f".ic v({node})={volts[node] - volts['sub']:.9g}" for node in volts if node != "sub")


def long_power_down(folder, vdd, hp):
    """The wake after a power-down of T_LONG from the recording state: its time, its residual, the
    largest distance of out from V_DC between ready and the tissue step and, in spike mode, the
    step's decay. In spike mode the step comes at T_STEP_LONG_SPIKE."""
    t_step = T_STEP_LONG_SPIKE if hp else T_STEP
    log, figures = recording_op(folder, hp)
    vdc = figures["vdc_a"]
    # the control pins go to the OFF levels at t = 0, the sequencer's on pd, and stay there
    pd_log = ngspice(folder, "wakeup_pd", deck("wakeup: a long power-down from the recording state", f"""
vsig tissue vref dc 0
{initial_state(log)}
.control
option method=gear
alter @ven[dc] = 0
alter @vpark[dc] = {vdd:.6g}
alter @vfsr[dc] = {vdd:.6g}
alter @vfsc[dc] = {vdd:.6g}
alter @vfsm[dc] = {vdd:.6g}
tran {T_LONG / 500:.6g} {T_LONG:.6g} 0 {T_LONG / 500:.6g}
set filetype=ascii
write wakeup_pd.raw
let line_v = v(xdut.xhp.line) - v(sub)
meas tran hp_line_end find line_v at={T_LONG:.6g}
meas tran hp_line_half find line_v at={T_LONG / 2:.6g}
meas tran ivdd_pd avg i(vsupp) from={T_LONG / 2:.6g} to={T_LONG:.6g}
meas tran ivref_pd avg i(vmref) from={T_LONG / 2:.6g} to={T_LONG:.6g}
.endc""", rig="rig_vref.inc", hp=hp))
    t, col = wake_transient(folder, "wakeup_long", hp, last_point(folder / "wakeup_pd.raw"), t_step)
    wake_us, residual_mv, _ = wake.wake(t, col("v(pd)"), col("v(fs_m)"), col("v(out)"), vdc, vdd,
                                        t_step, STEP, 20e-6, (20e-6, 60e-6))
    t_ready = wake.first_rise(t, col("v(ready)"), vdd / 2, T_PD, t_step, "ready")
    peak_mv = wake.peak(t, col("v(out)"), vdc, t_ready, t_step) * 1e3
    ivdd_na, ivref_na = (abs(value(pd_log, name, "wakeup_pd")) * 1e9 for name in ("ivdd_pd", "ivref_pd"))
    figures = {
        "pd_s": T_LONG,
        "line_drift_mv": (value(pd_log, "hp_line_end", "wakeup_pd") - value(pd_log, "hp_line_half", "wakeup_pd")) * 1e3,
        "ipd_na": ivdd_na + ivref_na,
        "ivref_na": ivref_na,
        "residual_mv": residual_mv,
        "peak_mv": peak_mv,
        "us": wake_us,
    }
    if hp:
        figures["ready_tau_ms"] = wake.decay_tau(t, col("v(out)"), t_step + TAU_WINDOW[0], t_step + TAU_WINDOW[1]) * 1e3
    for name, figure in figures.items():
        print(f"wakeup_long_{name} = {figure:.5g}")


def change(folder, vdd):
    """hp toggled while recording, both ways: out's distance from the new mode's V_DC when ready
    rises again."""
    log, wide = recording_op(folder, 0)
    _, spike = recording_op(folder, 1)
    start = initial_state(log)
    seq = (ROOT / "benches/seq.inc").read_text().replace("$ROOT", str(ROOT))
    ngspice(folder, "wakeup_change", deck("wakeup: hp changed while recording, sequencer in d_cosim", seq + f"""
vpd pd_s 0 pwl(0 {{vdd}} {T_PD} {{vdd}} {T_PD + 5e-9} 0)
rpd pd_s pd 1k
vhp hp_s 0 pwl(0 0 {T_UP} 0 {T_UP + 5e-9} {{vdd}} {T_DOWN} {{vdd}} {T_DOWN + 5e-9} 0)
vsig tissue vref dc 0
{start}
.control
tran 0.1u {T_END_CHANGE}
set wr_singlescale
set wr_vecnames
wrdata change.dat v(ready) v(hp_on) v(out)
.endc"""))
    names, data = wrtable.read_time(folder / "change.dat")
    col = lambda name: wrtable.column(names, data, name, folder / "change.dat")  # noqa: E731
    t = data[:, 0]
    ready, out = col("v(ready)"), col("v(out)")
    results = {}
    for name, t0, t1, vdc in (("to_spike", T_UP, T_DOWN, spike["vdc_a"]), ("to_wide", T_DOWN, t[-1], wide["vdc_a"])):
        t_fall = wake.falls(t, ready, vdd / 2)
        t_fall = t_fall[(t_fall > t0) & (t_fall < t0 + 10e-6)]
        if len(t_fall) == 0:
            raise BenchError(f"wakeup_change: ready did not fall within 10 us of the change at {t0:g} s")
        t_rise = wake.first_rise(t, ready, vdd / 2, t_fall[0], t1, "ready")
        results[name] = ((np.interp(t_rise, t, out) - vdc) * 1e3, (t_rise - t0) * 1e6)
    for name, (mv, us) in results.items():
        print(f"hp_change_{name}_mv = {mv:.4g}")
        print(f"hp_change_{name}_ready_us = {us:.4g}")
    print(f"hp_change_mv = {max(abs(mv) for mv, _ in results.values()):.4g}")


def main():
    parser = argparse.ArgumentParser(prog="wakeup.py")
    parser.add_argument("--hp", type=int, choices=(0, 1), default=0, help="the mode: 0 wide, 1 spike")
    parser.add_argument("--change", action="store_true", help="hp toggled while recording instead")
    parser.add_argument("--long-pd", action="store_true",
                        help=f"the wake after a power-down of {T_LONG:g} s instead, without the noise estimate")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.change:
        change(folder, vdd)
        return
    hp = args.hp
    if args.long_pd:
        long_power_down(folder, vdd, hp)
        return

    # V_DC with the simulator's ground on the reference, as the offset bench, so that the R1 pair
    # resolves the attoamperes that hold out at ss_cold; V_DC is then taken against vss
    log, figures = recording_op(folder, hp)
    vdc, gmin_shift, gain = figures["vdc_a"], figures["gmin_shift_mv"], figures["gain_1k"]
    cap_f, cap_el = figures["cap_f"], figures["cap_el"]
    # the transient starts from this recording state: at the transient's own first .op the
    # sequencer's outputs are still low, the channel is unbiased and unparked, and the
    # pseudo-resistors' wells were left hundreds of millivolts off, to leak into x and s for
    # milliseconds
    start = initial_state(log)

    # the sampled-noise estimate: the rms from 1 Hz to 1 GHz of the charge on x that S3's opening
    # freezes, referred to out, Q_X / C_f = (C_el / C_f) v(x, el_i) + v(x, out), summed by two
    # bench-side VCVS. .noise of the SOFT state gives SOFT's own part; .noise of the RELEASE state
    # the charge frozen when S2 opens, which SOFT bleeds away as exp(-T_soft / tau_x). ngspice's
    # devices are silent in a transient, so this is an estimate from .noise
    log = ngspice(folder, "wakeup_noise", deck("wakeup: frozen charge, SOFT and RELEASE states", f"""
vsig tissue vref dc 0 ac 1
* Q_X / C_f, summed on the bench side, and a probe that injects charge into x
eqel qel 0 el el_i {cap_el / cap_f:.6g}
eqx qx qel el out 1
iqx 0 el dc 0 ac 0
.control
* these operating points need more than the default 100 Newton steps: with 100 the SOFT state's
* at tt and the RELEASE state's at ss_cold fell back to transient ones 0.13-0.48 V off V_DC; with
* the ground on vss an x that nothing drives in SOFT did so at ss_cold. ngspice's default reltol:
* at 1e-4 one tt mismatch sample's SOFT state fell back to the transient op 1.9 mV off V_DC, and at
* 1e-3 it lands within 0.1 uV of V_DC with the tt figures unchanged to five digits
option itl1=3000 abstol=1e-18 vntol=1e-9
alter @vfsm[dc] = {vdd:.6g}
op
let out_soft = v(out) - v(sub)
print out_soft
let rm_ohm = 1 / @m.xdut.xsettle.xms3.msky130_fd_pr__pfet_01v8_lvt[gds]
print rm_ohm
noise v(qx) vsig dec 20 1 1g
setplot noise2
let qx_soft = onoise_total
print qx_soft
* relaxation time of the charge on x in SOFT: Q_X per injected current at 100 Hz, above the
* servo's corner, which at ff_hot lengthens it at 10 Hz, yet low enough that an x with no path
* to out reads milliseconds
alter @vsig[acmag] = 0
alter @iqx[acmag] = 1
ac lin 1 100 100
let tau_x = mag(v(qx)) * {cap_f:.6g}
print tau_x
* RELEASE: the charge that SOFT must bleed away
alter @iqx[acmag] = 0
alter @vsig[acmag] = 1
alter @vfsc[dc] = {vdd:.6g}
op
let out_release = v(out) - v(sub)
print out_release
noise v(qx) vsig dec 20 1 1g
let qx_release = onoise_total
print qx_release
.endc""", rig="rig_vref.inc", hp=hp))
    soft_mv = value(log, "qx_soft", "wakeup_noise") * 1e3
    release_mv = value(log, "qx_release", "wakeup_noise") * 1e3
    tau_x = value(log, "tau_x", "wakeup_noise")
    tau_m_us = value(log, "rm_ohm", "wakeup_noise") * cap_f * 1e6
    for state in ("soft", "release"):
        out = value(log, f"out_{state}", "wakeup_noise")
        if abs(out - vdc) > OP_BAND:
            raise BenchError(f"wakeup_noise: out = {out:.4g} V in the {state.upper()} state's operating point, "
                             f"{(out - vdc) * 1e3:.3g} mV from V_DC: a false operating point")

    # the sequencer in d_cosim powers the channel down from the recording state (the .op's node
    # voltages are the initial conditions) and wakes it at T_PD; a 100 uV tissue step at T_STEP
    # proves it woke (design review R6), and wake.py gives
    # wakeup_us = max(fs_m's fall, out's last exit from V_DC +- 5 mV) - pd's fall
    t, col = wake_transient(folder, "wakeup_tran", hp, start)
    wake_us, residual_mv, step_db = wake.wake(t, col("v(pd)"), col("v(fs_m)"), col("v(out)"), vdc, vdd,
                                               T_STEP, STEP, 20e-6, (20e-6, 60e-6))
    t_soft = (wake.last_fall(t, col("v(fs_m)"), vdd / 2, t[0], T_STEP, "fs_m")
              - wake.last_fall(t, col("v(fs_c)"), vdd / 2, t[0], T_STEP, "fs_c"))
    noise_mv = frozen_mvrms(soft_mv, release_mv, t_soft, tau_x)
    print(f"wakeup_vdc_v = {vdc:.6g}")
    print(f"wakeup_gmin_shift_mv = {gmin_shift:.4g}")
    print(f"wakeup_gain_1k = {gain:.5g}")
    print(f"wakeup_tau_m_us = {tau_m_us:.4g}")
    print(f"wakeup_soft_us = {t_soft * 1e6:.4g}")
    print(f"wakeup_tau_x_us = {tau_x * 1e6:.4g}")
    print(f"wakeup_noise_soft_mvrms = {soft_mv:.4g}")
    print(f"wakeup_noise_release_mvrms = {release_mv:.4g}")
    print(f"wakeup_noise_est_mvrms = {noise_mv:.4g}")
    print(f"wakeup_residual_mv = {residual_mv:.4g}")
    print(f"wakeup_step_gain_db = {step_db:.4g}")
    print(f"wakeup_residual_3sigma_mv = {residual_3sigma(residual_mv, noise_mv):.4g}")
    print(f"wakeup_us = {wake_us:.5g}")
    if hp:
        tau = wake.decay_tau(t, col("v(out)"), T_STEP + TAU_WINDOW[0], T_STEP + TAU_WINDOW[1])
        print(f"wakeup_ready_tau_ms = {tau * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wrtable.MeasureError, wrtable.NoFigure) as error:
        print(f"wakeup: no figure: {error}", file=sys.stderr)
        sys.exit(1)
