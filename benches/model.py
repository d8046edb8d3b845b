"""model: the real-number model's agreement with the transistors in both modes, a command bench."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from spicerun import BenchError, ngspice, value

import numpy as np

ROOT = Path.cwd()
C_EL = 78.5e-12          # the electrode of the bench conditions
TONE_HZ = 1e3
def tone_fit(time, signal, freq):
    """Amplitude of the tone at freq in signal, least squares with an offset and a slope beside it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 8:
        raise BenchError("tone fit: time and signal must be equal columns of at least 8 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise BenchError("tone fit: a sample is not finite")
    if time[-1] - time[0] < 2.0 / freq or np.any(np.diff(time) <= 0):
        raise BenchError("tone fit: the record must rise in time over at least two periods")
    phase = 2 * math.pi * freq * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), time - time.mean()])
    coef, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return math.hypot(coef[0], coef[1])


def read_tone(path):
    """Columns time, tissue and out of the model's tone run."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"tone record: {error}")
    if not lines or lines[0].split() != ["time", "tissue", "out"]:
        raise BenchError(f"{path}: no 'time tissue out' header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers")
        if len(row) != 3:
            raise BenchError(f"{path}:{number}: {len(row)} columns, not 3")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path}: no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def tone_gain(path, freq):
    time, tissue, out = read_tone(path)
    source = tone_fit(time, tissue, freq)
    if source <= 0:
        raise BenchError(f"{path}: no tone at the tissue")
    return tone_fit(time, out, freq) / source


def gain_error_db(model_gain, spice_gain_db):
    if not (model_gain > 0 and math.isfinite(model_gain) and math.isfinite(spice_gain_db)):
        raise BenchError("gain error: the gains are not finite, positive figures")
    return abs(20 * math.log10(model_gain) - spice_gain_db)


def low_corner(f_low, f_high, f_ref):
    """Frequency below f_ref at which a high-pass section at f_low and a low-pass at f_high give
    3 dB less than at f_ref, as the ac benches measure f_low against the gain at 1 kHz."""
    if not all(math.isfinite(f) and f > 0 for f in (f_low, f_high, f_ref)):
        raise BenchError("low corner: the frequencies are not finite, positive figures")
    if not f_low < f_ref < f_high:
        raise BenchError(f"low corner: {f_ref:g} Hz does not lie between the corners {f_low:g} and {f_high:g} Hz")
    ratio = f_ref ** 2 / (f_ref ** 2 + f_low ** 2) / (1 + f_ref ** 2 / f_high ** 2) * 10 ** (-3 / 10)
    # squared magnitude x / (x + f_low^2) / (1 + x / f_high^2) = ratio, x = f^2: the smaller root
    b = ratio * (f_low ** 2 + f_high ** 2) - f_high ** 2
    c = ratio * f_low ** 2 * f_high ** 2
    disc = b * b - 4 * ratio * c
    if disc < 0 or b >= 0:
        raise BenchError("low corner: the gain never falls 3 dB below that at the reference")
    return math.sqrt(2 * c / (-b + math.sqrt(disc)))


def relative_error_pct(model, spice):
    if not (math.isfinite(model) and math.isfinite(spice) and spice > 0 and model > 0):
        raise BenchError("relative error: the figures are not finite, positive numbers")
    return abs(model - spice) / spice * 100


def deck(title, body, rigs=()):
    lines = [f"* {title}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    if rigs:
        lines.append(f".include {ROOT}/cells/juramp_channel.spice")
    lines += [f".include {ROOT}/benches/{rig}" for rig in rigs]
    return "\n".join(lines + [body, ".end", ""])


BLOCKS = """
* supplies and reference, ground on vref
vsupp vdd 0 {vdd/2}
vsupn 0 sub {vdd/2}
iref ibias sub 0.5u
ven en sub {vdd}
xbias vdd sub ibias en vbp vcn enb juramp_bias

* kit MIM units of the design's geometry
xcfu cfa sub sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
xciu cia sub sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
vcfa cfa sub 0
vcia cia sub 0

* A1 open loop, out returned to inn through 10 GH and held there for ac; load 2 pF and C_f
vol inp_ol 0 dc 0 ac 0
xa1ol vdd sub inp_ol inn_ol out_ol vbp vcn en juramp_ota
lol out_ol inn_ol 1e10
chol inn_ol 0 1
clol out_ol sub 2p
xcfol inn_ol out_ol sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
cwol out_ol sub 20f

* A1 input capacitance: follower at dc, inn driven and out held through 1 F for ac
vin inp_in 0 dc 0
xa1in vdd sub inp_in inn_in out_in vbp vcn en juramp_ota
lin out_in inn_in 1e10
vdi di 0 dc 0 ac 0
cdi di inn_in 1
vdo do 0 dc 0 ac 0
cdo do out_in 1

* A1 output swing, inn at vref and inp 100 mV to either side
vsw inp_sw 0 dc 0
xa1sw vdd sub inp_sw 0 out_sw vbp vcn en juramp_ota
clsw out_sw sub 2p

* A2 as a follower
xa2 vdd sub 0 a2o a2o vbp enb juramp_opamp

* settle network, R_f and R_eq with out, x, s and vi held at vref
vpark park sub 0
vfsr fs_r sub 0
vfsc fs_c sub 0
vfsm fs_m sub 0
vpo po 0 dc 0 ac 0
vpx px 0 dc 0 ac 0
vps ps 0 dc 0 ac 0
vpi pi 0 dc 0
xsettle vdd sub park fs_r fs_c fs_m po px ps pi 0 vbp juramp_settle
xrf px po sub juramp_pseudores
xreq ps po sub juramp_pseudores

* R_hp in spike mode, out and s held at vref
vho ho 0 dc 0 ac 0
vhs hs 0 dc 0
xhp vdd sub vbp enb vdd ho hs 0 hreq juramp_hp

.control
option reltol=1e-4 abstol=1e-18 vntol=1e-9

* recording state: dc
op
let cap_f = @c.xcfu.c1[capacitance]
let cap_i = 9 * @c.xciu.c1[capacitance]
let offset_a2 = v(a2o)
let leak_s = i(vps)
print cap_f cap_i offset_a2 leak_s
alter @vsw[dc] = 0.1
op
let swing_hi = v(out_sw)
print swing_hi
alter @vsw[dc] = -0.1
op
let swing_lo = v(out_sw)
print swing_lo
alter @vsw[dc] = 0
op

* A1 open loop
alter @vol[acmag] = 1
ac lin 1 1 1
let a_ol = mag(v(out_ol))
print a_ol
ac lin 1 10k 10k
let gbw = mag(v(out_ol)) * 10k
print gbw
alter @vol[acmag] = 0

* A1 input: inn driven, out held
alter @vdi[acmag] = 1
ac lin 1 1k 1k
let c_a1_in = -imag(i(vdi)) / 6283.18531
print c_a1_in
alter @vdi[acmag] = 0

* x driven: settle network and R_f
alter @vpx[acmag] = 1
ac lin 1 1k 1k
let c_x = -imag(i(vpx)) / 6283.18531
let c_xo = imag(i(vpo)) / 6283.18531
print c_x c_xo
alter @vpx[acmag] = 0

* out driven: R_hp at rest, and its coupling into s at 1 kHz
alter @vho[acmag] = 1
ac lin 1 1k 1k
let c_hp = imag(i(vhs)) / 6283.18531
print c_hp
ac lin 1 1u 1u
let r_hp = 1 / real(i(vhs))
print r_hp
alter @vho[acmag] = 0

* out driven: coupling into s, and R_eq and R_f at 1 uHz
alter @vpo[acmag] = 1
ac lin 1 1k 1k
let c_os = imag(i(vps)) / 6283.18531
print c_os
ac lin 1 1u 1u
let r_eq = 1 / real(i(vps))
print r_eq
let r_f = 1 / real(i(vpx))
print r_f

* SETTLE: R_fs from out to s
alter @vpark[dc] = 0
alter @vfsr[dc] = {vdd}
alter @vfsc[dc] = {vdd}
alter @vfsm[dc] = {vdd}
op
ac lin 1 1 1
let r_fs = 1 / real(i(vps))
print r_fs

* SOFT: R_m from out to x
alter @vfsr[dc] = 0
alter @vfsc[dc] = 0
op
ac lin 1 1 1
let r_m = 1 / real(i(vpx))
print r_m
.endc"""

SPICE_GAIN = """
vsig tissue vref dc 0 ac 1
.control
op
ac lin 1 1k 1k
let spice_gain_db = db(mag(v(out)))
print spice_gain_db
.endc"""

# as the ac_spike bench, on the same frequencies from 10 Hz
SPICE_SPIKE = """
vsig tissue vref dc 0 ac 1
.control
op
ac dec 40 10 100k
let gdb = vdb(out)
meas ac spike_gain_db find gdb at=1k
let g3 = spike_gain_db - 3
meas ac spike_f_low_hz when gdb=g3 cross=last to=1k
print spike_gain_db spike_f_low_hz
.endc"""

# block figures and the bounds outside which a run has gone wrong
FIGURES = {
    "cap_f": (0.3e-12, 1.5e-12), "cap_i": (5e-12, 30e-12), "offset_a2": (-0.05, 0.05),
    "leak_s": (-1e-9, 1e-9), "swing_hi": (0.2, 1.2), "swing_lo": (-1.2, -0.2),
    "a_ol": (100, 1e6), "gbw": (1e5, 1e8), "c_a1_in": (0, 5e-12),
    "c_x": (0, 2e-12), "c_xo": (-1e-13, 1e-13), "c_os": (-1e-13, 1e-13),
    "r_eq": (1e8, 1e18), "r_f": (1e8, 1e18), "r_fs": (1e4, 1e7), "r_m": (1e5, 1e9),
    "r_hp": (1e8, 1e12), "c_hp": (-1e-13, 1e-13),
}


def blocks(folder, vdd):
    log = ngspice(folder, "model_blocks", deck("model: leaf blocks alone, ground on vref",
                                               BLOCKS.replace("{vdd}", f"{vdd:.6g}")))
    figure = {}
    for name, (low, high) in FIGURES.items():
        figure[name] = value(log, name, "model_blocks")
        if not low <= figure[name] <= high:
            raise BenchError(f"model_blocks: {name} = {figure[name]:g} lies outside [{low:g}, {high:g}]")
    return figure


def parameters(figure, vdd):
    """The model's parameters from the block figures. C_f is the design's MIM unit alone; what
    couples x to out besides it (the switches, R_f) and what loads x are kept apart."""
    vref = vdd / 2
    drop = -figure["leak_s"] * figure["r_eq"]
    return {
        "vref": vref,
        "offset": figure["offset_a2"] + drop,
        "out_min": vref + figure["swing_lo"],
        "out_max": vref + figure["swing_hi"],
        "c_el": C_EL,
        "c_f": figure["cap_f"],
        "c_fp": figure["c_xo"],
        "c_in": figure["c_a1_in"] + figure["c_x"] - figure["c_xo"],
        "c_i": figure["cap_i"],
        "c_c": figure["c_os"],
        "c_hp": figure["c_hp"],
        "a_ol": figure["a_ol"],
        "gbw": figure["gbw"],
        "r_eq": figure["r_eq"],
        "r_f": figure["r_f"],
        "r_hp": figure["r_hp"],
        "r_fs": figure["r_fs"],
        "r_m": figure["r_m"],
    }


def icarus(folder, step, log):
    done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
    log += done.stdout + done.stderr
    (folder / "model_icarus.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?i)\berror\b|fatal", done.stdout + done.stderr):
        raise BenchError(f"{step[0]}: exit {done.returncode}; see {folder}/model_icarus.log")
    return log, done.stdout


def run_model(folder, params):
    """The model's 1 kHz gain and corners in wide mode (hp 0) and in spike mode (hp 1)."""
    (folder / "juramp_params.svh").write_text(
        "".join(f"defparam `JURAMP.{name} = {number:.9g};\n" for name, number in params.items()))
    compiled = folder / "model_tone.vvp"
    log, _ = icarus(folder, ["iverilog", "-g2012", "-DJURAMP_PARAMS", f"-I{folder}", "-o", str(compiled),
                             str(ROOT / "model/juramp_tone_tb.sv"), str(ROOT / "model/juramp_channel.sv")], "")
    names = ("gain_db", "f_servo_hz", "f_feedback_hz", "f_low_hz", "f_high_hz")
    modes = {}
    for hp in (0, 1):
        record = folder / f"model_tone_hp{hp}.dat"
        log, out = icarus(folder, ["vvp", "-n", str(compiled), f"+out={record}", f"+hp={hp}"], log)
        if value(out, "hp", "model_tone") != hp:
            raise BenchError(f"model_tone: the run for hp = {hp} did not report that mode")
        corners = {name: value(out, name, "model_tone") for name in names}
        modes[hp] = tone_gain(record, TONE_HZ), corners
    return modes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # blocks: one ngspice run of the leaf blocks side by side, each alone on one bias cell, ground
    # on the reference; model: those as the model's parameters, its 1 kHz tone in Icarus in both
    # modes; spice: the channel's own gain, and in spike mode its lower corner as ac_spike takes it
    params = parameters(blocks(folder, vdd), vdd)
    for name, number in params.items():
        print(f"model_{name} = {number:.6g}")
    modes = run_model(folder, params)
    for hp, prefix in ((0, "model_"), (1, "spike_model_")):
        for name, number in modes[hp][1].items():
            print(f"{prefix}{name.replace('gain_db', 'midband_db')} = {number:.5g}")

    # wide mode
    model_gain = modes[0][0]
    log = ngspice(folder, "model_spice", deck("model: the channel's gain at 1 kHz, recording", SPICE_GAIN,
                                              rigs=("rig.inc", "ctl_record.inc")))
    spice_db = value(log, "spice_gain_db", "model_spice")
    print(f"model_gain_db = {20 * math.log10(model_gain):.5g}")
    print(f"spice_gain_db = {spice_db:.5g}")
    print(f"gain_err_db = {gain_error_db(model_gain, spice_db):.4g}")

    # spike mode
    spike_gain, corners = modes[1]
    log = ngspice(folder, "model_spice_spike",
                  deck("model: the channel's gain at 1 kHz and lower -3 dB frequency, recording in spike mode",
                       SPICE_SPIKE, rigs=("rig.inc", "ctl_spike.inc")))
    spike_db = value(log, "spike_gain_db", "model_spice_spike")
    spice_f_low = value(log, "spike_f_low_hz", "model_spice_spike")
    model_f_low = low_corner(corners["f_low_hz"], corners["f_high_hz"], TONE_HZ)
    print(f"spike_model_gain_db = {20 * math.log10(spike_gain):.5g}")
    print(f"spike_spice_gain_db = {spike_db:.5g}")
    print(f"spike_gain_err_db = {gain_error_db(spike_gain, spike_db):.4g}")
    print(f"spike_model_f_low_3db_hz = {model_f_low:.5g}")
    print(f"spike_spice_f_low_hz = {spice_f_low:.5g}")
    print(f"spike_f_low_err_pct = {relative_error_pct(model_f_low, spice_f_low):.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        sys.exit(1)
