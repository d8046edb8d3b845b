# juramp — design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that made them
(all from schematic simulations in ngspice 45 on the kit's models, unless a note says otherwise).

## First cut (issue 2)

**The kit's long nfet stops at 20 um, and its narrow long bin fails at ss.** The NMOS diode that makes
the cascode line vcn wanted W/L = 0.42/50: ngspice found no model (`could not find a valid modelname`;
the nfet_01v8 bins end at L = 20 um). Two 0.42/20 in series then failed BSIM4's parameter check at the
ss corner (`Pclm = -0.0043 is not positive`, bin 41). Fix: three 0.6/19 nfets in series
(cells/juramp_bias.spice).

**The kit's lvt pfet starts at L = 0.35 um.** The settle network's lvt PMOS switches were drawn at
L = 0.15 um and had no model. Fix: every lvt PMOS switch is 0.42/0.35; the x-side switch of S2 then released about twice the
channel charge (estimate ~0.7 mV at out, against the 1 mV injection budget; later 0.84/0.35 with a
half-size dummy, below).

**NMOS mirror 1/f noise dominated the main amplifier.** The first sizing of A1 (NMOS loads and mirrors
1.5/6 at 2 uA, PMOS mirror lvt 4/2) gave 26 uVrms input-referred noise from 300 Hz to 10 kHz with a
placeholder integrator (a .noise of the channel at tt, per-device summary). The per-device breakdown
put the four NMOS mirror devices near 8 uV each: a lone 1.5/6 nfet at 2 uA measured 5.5 pA/rtHz at
1 kHz (160 nV/rtHz referred to the pair's 34 uS). In strong inversion that noise power goes as I/L^2
whatever W. Fix (partial): each NMOS load/mirror is two 4/20 nfets in series (L = 40 um), the PMOS
mirror lvt 6/20; 4/40 measures ~0.9 pA/rtHz. The mirror poles drop to ~1 MHz, still above the
follower's ~70 kHz crossover. The noise row was still missed (7.4 uVrms at tt); the topology change
below met it.

**Power-down current: an average of magnitudes counted the trapezoidal rule's ringing.** The first
power bench averaged |i(vref pin)| and read 170-610 nA in power-down, while the .op of the OFF state
drew 0.2 pA from vref. The trapezoidal integrator rings capacitor currents with alternating sign from
step to step; their magnitudes averaged into a false current. Fix: average first, then take the
magnitude (benches/power.sp).

**The d_cosim benches start from unparked switches.** At the first operating point the sequencer's
bridges output 0, so the channel starts unparked, and after the first step P1 and S2 must charge the
electrode's 78.5 pF: out took ~20 us to reach vref. A wake-up started 10 us into the run therefore
began from an unsettled power-down. Fix: pd falls 60 us into the run (benches/record.sp,
benches/wakeup.py), after a settled power-down.

**A wider pseudo-resistor loaded C_f and lost the operating point.** To make gmin matter less at
ss_cold (the R1 rerun moved out by 1.35 mV there with the 1/1 pair, 590 Tohm), the pair was widened to
20/1 (90 Tohm at ss_cold). The gain at tt fell from 40.3 to 36.5 dB and the ss_cold operating point
converged only by ngspice's transient fallback (gain -43.8 dB): the devices' gate-to-well capacitance,
gate on x and well on out in R_f, sits straight across C_f (0.1-0.2 pF against 0.7 pF). Reverted to
1/1 (signoff sim ac at tt and ss_cold). The R1 row stays open at ss_cold (signoff/pending).

**gmin = 1e-15 S still set the summing node at ss_cold.** With the 1/1 pseudo-resistors (~590 Tohm at
ss_cold: ~1e-17 A for 10 mV) the R1 rerun at gmin = 1e-16 moved out by -1.35 mV in the offset and
wakeup benches, while S stayed put: the drop across R_eq and the pseudo-resistors' middle nodes moved.
The currents that hold those nodes are comparable to gmin times a few mV. Widening the pair doesn't
help much at ss_cold (a .op of 1/1, 1/0.5, 2/0.5, 1/0.25, 2/0.25 pairs: 590, 590, 440, 440, 350 Tohm —
junction leakage, not the channel, conducts there) and 20/1 loaded C_f. Fix: `[spice] options`
gmin = 1e-17, rerun at 1e-18: out then moves 0.005 mV tt, -0.11 mV ss_cold, -0.0003 mV ff_hot
(signoff sim offset wakeup at the three corners). The lower gmin also showed that f_low at ss_cold is
below 1 mHz (it read 1.8 mHz with gmin's conductance across R_eq): the ac sweep now starts at 10 uHz.

**The wake-up residual at ss_cold was -3.7 mV: SETTLE ended too early.** Not S2's injection: out
barely moved when S2 opened at ss_cold. There S2's x side is ~100 kohm, x lags out while the
electrode charges, and the servo's slow settling mode (~20 us) had spent ~25 of the 60 SETTLE cycles
recovering from the wake-up swing; out was still ~2.3 mV low when S1 opened (copies of the project
with the wakeup bench at three corners, a helper's study). Fix: the benches wake the channel with
fs_count = 100 (design wake-up 2 + 12 + 100 + 16 = 130 us), and S2's x-side switch is 0.84/0.35
with a half-size dummy on the complement that takes back about half its channel charge. Residual
-0.09 mV tt, +0.69 ss_cold, -0.54 ff_hot (was -0.73, -3.67, -1.24); wakeup_us 130.5 us.

**At ss_cold out's DC level rests on attoampere currents.** With the dummy's extra junctions on x,
the R1 rerun at ss_cold moved out by +0.91 mV; the same .op at gmin 1e-17, 1e-18 and 1e-19 gave out
= 849.24, 850.15 and 848.82 mV while S stayed at 850.163 mV, and tighter abstol (1e-15 to 1e-17)
moved it as much. The drop across R_eq (~590 Tohm there) is i_S·R_eq with i_S of order 1e-18 A, at the
edge of what ngspice's operating point resolves. Open (signoff/pending); the drop itself stays
inside R2's 2 mV budget in every run seen.

**The main amplifier's symmetric current-mirror form could not meet noise.** With six mirror devices
in the signal path (two NMOS diodes, two NMOS mirrors, two PMOS mirrors) and cascode lines whose bias
noise reached the output through the mirrors' finite output resistance, the channel read 7.4 uVrms
at tt and 9.0 at ff_hot (signoff run). Fix: A1 is now a single-stage OTA whose current-mirror load is
one weak-inversion NMOS mirror degenerated by ~163 kohm of res_high_po (gm·Rs ~ 10 cuts its 1/f and
thermal current ~10x), with a PMOS lvt cascode on the output side biased from a replica diode on the
tail; all the pair's current reaches out (B = 1), and the tail's noise cancels in the mirror. Noise
4.26 / 4.38 / 4.83 uVrms at tt / ss_cold / ff_hot (signoff sim noise). The vcp line is gone. Met on
the way (a helper's runs): out on the wrong drain flipped the sign (noise read 5216 uV); a 0.42/8 lvt
replica sat at |V_GS| 0.93 V (narrow-width threshold rise) and put both cascodes in triode (2/6 fixed
it); a 160/4 pair loaded the integrator op-amp's output so that pm_opamp fell to 41.5 deg at ff_hot
(160/2 kept). Open: A1's open-loop gain is 65.5 dB at tt and 59.4 dB at ff_hot (plan: 66 dB), where
its output shares only the pair's |V_GS| of headroom; the gain row still holds (40.8 dB at ff_hot).

**The integrator op-amp's phase margin fell to 45.8 deg at ff_hot under the new main amplifier.**
A1's lvt pair gate, with its wells on vdd, is A2's output load. Fix: A2's Miller capacitor 12.8 ->
19.2 pF (six 40x40 MIM units); pm_opamp 86.9 / 91.7 / 59.3 deg at tt / ss_cold / ff_hot (signoff sim
stab; 16 pF gave 53.4 at ff_hot, a fifth Rz unit 56.4 at ss_cold).

## Where the design departs from the plan ("juramp — architecture")

- **A1's form.** The plan's symmetric current-mirror OTA (three mirrors, B = 1, cascoded outputs)
  missed the noise row (notes above). A1 is a single-stage OTA whose load is one degenerated NMOS
  current mirror, B = 1, with a PMOS output cascode biased inside the cell. Its open-loop gain
  (65.5 dB tt, 59.4 dB ff_hot) is under the plan's 66 dB, and its mirror poles are under 3x its GBW;
  the rows that those budgets serve (gain, f_high, pm_follow, pm_main) are met.
- **Bias lines.** vcp is gone (the new A1 biases its cascode from a replica); the bias cell draws
  0.75 uA, not 1 uA.
- **A2's ports** carry enb (power-down clamp of its second-stage gate; second review, case 2), and
  its current split is 4.5 uA tail + 0.5 uA second stage, 5 uA against the plan's 3.5 uA, so that
  its share of the noise power stays under 40 % (issue 7 below). The channel's 14.2 uA stays
  inside the plan's 14.5 uA.
- **juramp_settle has no en port**: park, fs_r and fs_c hold every node in OFF. P1 and P2 are plain
  transmission gates: they touch only driven nodes, where a T-switch adds nothing.
- **fs_count = 100** in the benches (plan: 60), for the servo's slow mode at ss_cold; the design
  wake-up is 2 + 12 + 100 + 16 = 130 us against the 200 us row.
- **gmin = 1e-17 S** (plan: <= 1e-15), since 1e-15 still set the summing node at ss_cold.

**Power-down current came from minimum-length inverters.** ipd read 57.7 nA at ff_hot, 54 nA of it
from vdd; a .op of the OFF state listing every device's current put it in the settle network's three
control inverters (0.84/0.15 pfets held off across the full supply: ~18 nA each at ff 70 C). Fix:
those inverters, the bias cell's en inverter and its series switch at L = 0.5 um; ipd 3.8 nA at
ff_hot, 3.0-3.3 nA elsewhere, nearly all of it the vref pin's (signoff sim power).

**A tighter reltol does not settle the ss_cold operating point.** After the inverter change the R1
rerun at ss_cold read +1.04 mV again. At ngspice's reltol 1e-3, Newton stops when successive iterates
differ by less than ~0.85 mV on a 0.85 V node, which is the spread seen. reltol 3e-4 narrowed it
(0.6 mV over gmin 1e-16..1e-19) but several ss_cold mismatch samples then fell back to the transient
operating point (offsets of -380 mV); 1e-4 and tighter fell back at ss_cold even without mismatch.
Kept at the default; R1 at ss_cold stays open (signoff/pending).

## Second cut: the main amplifier (issue 6)

The plan's current-mirror OTA replaces the single-stage form. A1 (cells/juramp_ota.spice) is an lvt
PMOS pair, 640/1.5 each, with its n-wells on the tail, fed by ten 4/4 units of the bias line (about
4.5 uA). Each pair drain goes into a weak-inversion NMOS diode, 40/5, degenerated by three
res_high_po units (w = 0.5, l = 48). Each diode is copied by an equal device over five units, so
the copies carry 0.64 of the diode current (an .op of A1 with its bias cell at tt, ss_rc_low and
ff_hot: 0.636 to 0.646). The inp side's copy sinks from out through an NMOS cascode. The inn
side's copy feeds, through a second NMOS cascode, a PMOS lvt mirror (32/4, three resistor units
above each device) whose cascoded output sources into out, so B = 0.64 and an inn rise lowers
out. The NMOS cascodes take vcn from the bias cell, now a two-device 0.6/19 diode. The
PMOS cascode gates are self-biased: the diode branch's own current crosses one resistor unit
between the mirror gates (dp) and the cascode gates (vcp), so the PMOS mirror's drain headroom
tracks its current at every corner without a bias branch. A small pfet pulls dp to vdd while en is
low. A1 and the bias cell draw 9.0 uA together (the same .op; 8.9 to 9.1 uA at the three corners),
the channel 12.7 uA at tt (power bench). The bias cell's reference diode is four
4/4 units, two in series twice.

Figures of the committed schematic, A1 extracted (`signoff sim signoff/juramp.toml BENCH --corner C`;
ota from `signoff run signoff/juramp_ota.toml`):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_ol.aol_min_db (worst of vref - 0.3, vref, vref + 0.3 V) | 72.4 | 72.8 | 70.4 |
| ota_ol.gbw_hz (into 2 pF and C_f) | 1.60e6 | 1.59e6 | 1.55e6 |
| ac.gain_db | 40.64 | 39.69 | 41.64 |
| ac.f_high_hz | 14085 | 15627 | 12178 |
| noise.noise_uvrms | 5.01 | 4.50 | 5.87 |
| stab.pm_follow_deg | 72.8 | 67.7 | 69.2 |
| stab.pm_main_deg | 91.9 | 91.5 | 92.4 |
| stab.pm_soft_deg | 61.2 | 64.7 | 57.6 |
| stab.pm_opamp_deg | 82.4 | 87.3 | 54.5 |
| psrr.psrr_db | 78.6 | 71.0 | 66.7 |
| thd.thd_pct | 0.08 | 0.07 | 0.30 |
| power.idd_ua | 12.7 | 12.8 | 12.7 |

ota.pm_deg reads 89.6 deg at its worst corner. At the four crossings (`signoff sim
benches/crossings/juramp_crossings.toml BENCH --corner C --samples 0`) pm_follow reads 68.5, 73.3,
59.3 and 73.6 deg at ff_hot_lowv, ss_cold_highv, ss_rc_low and ff_rc_high, aol_min_db 66.7, 76.2,
69.8 and 73.1 dB, and at ff_hot_lowv noise is 5.89 uVrms and f_high 11.9 kHz.

**The follower loop closes through X and the servo, so no compensation is switched in with S2.** The plan put
the settle follower's crossover at GBW, against mirror poles in the signal path (R13). In the
channel, inn is X, behind S2's on resistance from out, and the electrode's 5 kohm and 78.5 pF hang
on X. Above ~0.1 MHz the loop gain flattens at about Gm times 5 kohm, below one, so the loop crosses
once near 0.1 MHz (ota bench: fc 84-93 kHz, PM 88-90 deg; stab: fc_follow 96-130 kHz). The ota
bench takes S2 as 97 kohm, its on resistance at ss_cold from an .op of the settle cell (35 kohm
at tt, 19 kohm at ff_hot, where the bench reads 93-94 deg). The mirror poles still cost phase there because the servo's paths through S1 and A2
reach inp. NMOS mirrors of 40/10 gave pm_follow 51.1 deg at ss_cold; 20/5 gave 63.0 but noise
4.34 uVrms at ss_cold and 5.71 at ff_hot; 40/5 is kept (signoff sim stab and noise at ss_cold and
ff_hot, schematic with the 40/10, 40/5, 20/5, 32/8 and 20/10 mirrors).

**A triode mirror device let the cascode lines' noise through.** On a scratch open-loop deck of A1
with its bias cell (.noise referred to inp, tt), four resistor units under each NMOS left the
mirror devices 0.09 V of drain headroom, and the bias cell's vcn source and the vcp replica
became the largest noise sources after the pair. A PMOS mirror of 8/4 sat in strong inversion
(gds 9 uS against gm 16 uS at ss_cold, vref + 0.3 V) and held A_OL to 59 dB. Fix: three units per
NMOS, the PMOS mirror at 32/4 (A_OL 67.7 dB there on the same deck).

**The vcp replica failed the fast, hot, low-supply crossing.** A narrow lvt diode (0.84/16 at
0.25 uA) set vcp in the first version. At ff, 70 C and 1.7 V it left the output cascode 0.07 V
with out at vref + 0.3 V and aol_min_db read 57.4 (signoff sim ota_ol --corner ff_hot --at
vdd=1.7). Fix: the self-biased cascode above, one unit between dp and vcp (60.4 dB there; two
units between them gave 57.6 at ss_cold), then two resistor units instead of three above each
PMOS (66.4 dB there, 72.8 at ss_cold). The replica branch's 0.25 uA went with it.

**The bias line's noise reached out through A2.** At ff_hot the channel's noise read 5.65 uVrms
with 2.0 uVrms from the bias cell's 4/4 reference diode (.noise of the noise bench with the
per-device summary). Filtering A1's tail gate in a scratch copy left 1.74 uVrms, filtering A2's
vbp left 0.25, so the path is A2's vbp-fed devices; the first cut's 0.81 had its A1 and A2 paths
partly cancelling. Fix here: the reference diode as four 4/4 units (1.35 uVrms, vbp unchanged
within 0.5 mV). A2's sensitivity to vbp stays with A2.

**The kit's models carry no n-well diode for the tail.** The plan asks for
sky130_fd_pr__model__parasitic__diode_ps2nw on each well off vdd. The kit's combined models, which
signoff loads, do not define it (it is only in the older libs.tech/ngspice tree, as a bare .model),
and signoff passes every device to ngspice as a subcircuit call, so an instance fails (`unknown
subckt ... xdw_tail`, signoff sim ac --corner tt). The well-to-substrate capacitance is therefore an
estimated load: a pair well of about 3900 um^2 and 256 um outline at the model's 0.092 fF/um^2 and
0.58 fF/um gives 0.5 pF at zero bias, about 0.3 pF at the tail's reverse bias (cw_wtail), and 20 fF
for each cascode well. Its leakage, femtoamperes into a driven node, is left out.

**The wake-up bench's first operating point fell back to a transient at ss_cold.** At the first
.op of the d_cosim run the sequencer's outputs are low, so the channel is unbiased and unparked.
With the self-biased PMOS mirror idle, dp had no defined level and the .op failed gmin and source
stepping (signoff sim wakeup --corner ss_cold). A 1e12 ohm from dp to vdd in a scratch copy
cured it. Fix: xmpd, a 0.42/0.5 pfet from vdd to dp gated by en, and the new en port (wakeup
130.51 us at ss_cold).

**THD at ff_hot comes mostly from the pseudo-resistors.** The first version (vcp replica, three
units above each PMOS) read 1.33 % at ff_hot; in a scratch copy of that run with R_f and R_eq replaced by linear
resistors it read 0.09 %, so A1's share is small and the rest is the pseudo-resistors' rectifying
I-V (F5). The committed A1 reads 0.30 % there with the present pseudo-resistors.

Open: the channel's noise at ff_hot is 5.87 uVrms, over the 5.0 target, and A1's own share has not
been rerun since the mirror ratio changed (3.9 uVrms at ff_hot before it). f_high at ff_hot is
12.2 kHz against the plan's 20 kHz. pm_opamp at ff_hot is 54.5 deg (A1's + gate is A2's load).

**The settle follower had 35.9 deg at the slow, cold corner with low resistors and capacitors.**
The crossings' stab bench (ss_rc_low: ss, 1.7 V, 0 C, res and cap low) read pm_follow 35.9 deg at
194 kHz, against 59.1 deg at 129 kHz at ss_cold, which differs only in the res and cap corner. A1
is not the cause: its transconductance into a held output has -12 deg at 200 kHz at ss_rc_low and
-17 deg at ss_cold, and 49 against 47 uS (scratch .ac of A1 with its bias cell). Near its
crossover the loop closes mostly through the servo into inp, not through X alone. Above 100 kHz A2 no longer holds s, so out reaches vi through
R_fs and C_I, and vi/out flattens at -13.5 dB at ss_rc_low against -18.5 dB at ss_cold while its
phase falls 40 deg between 100 and 300 kHz (a scratch .ac of the stab deck, follow state). Scaling
R_fs alone to the other corner's value moved pm_follow by -5 deg at ss_cold and +10 deg at
ss_rc_low, and A1's own resistors by 1 deg. A1's sizes can only lower the crossover. A shorter input pair (640/0.75, less
load on vi) gave 44.9 deg, eight tail units instead of ten 48.3 deg at 5.97 uVrms at ff_hot, NMOS
mirrors of 20/5 40.4 deg, on the schematic. Fix: five degeneration units under each NMOS copy
(mirror ratio 0.64, transconductance down 3.9 dB, the pair untouched), 59.7 deg at ss_rc_low with
A1 extracted; four units gave 52.7 deg on the schematic. The copies' lower current then left room
for three units above each PMOS mirror device instead of two, which took noise at ff_hot from 5.95
to 5.87 uVrms and aol_min_db at ff_hot_lowv from 65.0 to 66.7 dB (signoff sim noise and ota_ol).
The price is bandwidth: f_high is 12.2 kHz at ff_hot (19.6 before), over the 10 kHz limit but under
the plan's 20 kHz. A four-unit copy with a 640/0.75 pair read 56.6 deg and 5.87 uVrms on the
schematic, too close to the 55 deg aim once extracted (the extraction costs 0.6 to 1.5 deg here).

## Second cut: the pseudo-resistor and the servo (issue 6)

Both pseudo-resistors have their wells on the middle node m, one well shared by the two devices,
with the kit's nwell-to-substrate diode drawn in at the well's estimated area (28 um^2, 22.8 um
perimeter). The element conducts through its drain junctions, so each drain is a comb of 0.15 um
p+ fingers: two of 3.5 um on the a side (S or X), four of 6.55 um on the b side (out). The a-side
device is 0.42/2 and the b-side device 1.2/2, whose gate area ties the well to part of out's swing
(below). R_f and R_eq are the same cell. The cell has a vss pin for the well diode. Figures of the
final cell, with the channel benches on the extracted A1 (mirror copies at 0.64) and every other
block schematic, after the three second-cut branches were joined (signoff sim pseudores, offset
with 30 samples, dcwalk, ac, noise, thd, stab, wakeup at each corner; the pseudores bench
simulates the element alone):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| R at +-10 mV (Gohm) | 5238 | 1.92e5 | 50.1 |
| I-V symmetry at +-0.3 V | 1.42 | 1.02 | 2.23 |
| coupling b to a at 1 kHz (fF) | 2.22 | 2.27 | 1.99 |
| out - S, channel (mV) | 0.181 | 0.425 | 0.757 |
| gmin shift, offset bench (mV) | -0.0095 | -0.331 | -0.0001 |
| offset, mean -/+ 3 sigma of 30 samples (mV) | -0.82, 1.45 | -0.53, 1.73 | -0.27, 2.02 |
| out per fA into S (mV) | -5.25 | -194 | -0.051 |
| out per fA into X (mV) | -0.0002 | -0.0065 | -0.000002 |
| dc_walk (mV) | -0.36 | +0.27 | +0.09 |
| f_low (Hz) | 0.259 | 0.0057 | 33.4 |
| gain (dB) | 40.61 | 39.66 | 41.61 |
| noise (uVrms) | 5.01 | 4.50 | 5.87 |
| thd at 0.3 V (%) | 0.074 | 0.070 | 0.265 |
| pm_servo (deg) | 101.4 | 102.6 | 100.2 |
| gmin shift, wakeup bench (mV) | -0.0095 | -0.331 | -0.0001 |
| wake-up residual (mV) | +0.22 | -0.33 | -0.003 |

**The kit's pd2nw subcircuit cannot carry femtoamperes in ngspice.** A 21.6 um^2 well diode
reversed by 0.6 V read 1.907 uA at tt (2^-19 A, a step of the solver), and behind 1 Gohm a
reversed diode conducted 0.6 nA (a .op of the diode alone). Its series resistance is scaled to
almost nothing by the area. Fix: a D element with the kit's nwell diode parameters and rs = 0, as
the kit's own ps2nw_noresistor, which is not loaded by the combined library. A D line naming that
model is turned into a subcircuit call by signoff (any name starting sky130_fd_pr__), so the model
is placed in the cell.

**The element bench fell back to the transient operating point.** Sweeps that began at
b - a = -0.3 V left the floating well at -0.38 V with 50 pA flowing into it (ss_cold), and a sweep
stepping b below a stuck with m frozen at -8.8 mV from -50 to -300 mV. Fix: the simulator's ground
is the held terminal, every sweep starts at b = a and steps outward, and b below a is a second copy
with b held and a driven (benches/pseudores.sp).

**With the ground on vss the channel's .op did not resolve the well at ss_cold.** out - S read 1.41
and 1.76 mV from the same deck, the b-side junction fed 2.07e-17 A into m while 2.3e-18 A left
it, and reltol <= 1e-5 or abstol <= 1e-18 fell back to the transient op (offset bench at ss_cold,
four-finger symmetric cell). Fix: the offset bench puts the ground on the reference, so out, S, X
and the wells sit within millivolts of 0 V and vntol bounds their error. The R1 pair then gives the
same answer for every tolerance tried, and runs with reltol=1e-4 abstol=1e-18 vntol=1e-9. No .op
fell back at any corner or in 30 tt samples. The wakeup bench's .op pair takes the same rig and
tolerances (benches/rig_vref.inc); its transient keeps the ground on vss.

**A 1 fA injection into S at ss_cold fell back to the transient op** (out moved -351 mV). The
sensitivity is taken from 0.1 fA.

**A tone charges the well to out's peaks.** At tt and ss_cold the well charges through the
b-side junction at each positive peak of out and discharges only by reverse currents, so the
a-side junction returns about its saturation current into S all cycle. The walk rate is about
113 I_s(a) / C_I. Symmetric cells (0.42/0.5 devices) gave dc_walk at tt against the gmin shift at
ss_cold of -2.89 / -0.30 mV (four 7.2 um fingers a side), -1.64 / -0.57 (four 3.6 um) and
-0.94 / -1.04 (four 1.8 um). The gmin shift is gmin's own conductance across the well diode
(8.5e-18 A at 1e-17 S, against 1.5e-18 A of the kit's leakage at 0 C) flowing in through the
b-side junction, so no symmetric size met both rows. Fix: a small a-side junction for the walk, a
large b-side junction for the rest drop and the gmin shift, and L = 2 um so that the channels,
which carry most of the current at +-0.3 V, keep the I-V within x3. L = 4 um made the walk at tt
worse (-0.98 mV).

**The tone's own high-pass transient read as a walk.** From zero phase the tone leaves an offset
of about A f_low / f at out that decays with 1 / (2 pi f_low); with windows at 1-3 and 18-20 ms it
gave +1.25 mV at ff_hot (f_low 19 Hz). A tone starting at its peak moved out by +213 mV at tt, a
step through the amplifier. Fix: the windows are 40-42 and 58-60 ms (at most 0.16 mV for any
f_low). The tone is rescaled from a 3 ms run because the first cut's A1 compressed it to
0.27-0.28 V. The drawn A1 reaches 0.300 V at every corner (out_amp_v of the dcwalk bench).

**With the drawn A1 the walk at tt was -1.81 mV.** The full 0.3 V swing pumped the well harder
than the first cut's 0.27 V (dcwalk at tt, extracted A1). Two scratch copies of the channel, each
with one element replaced by a linear resistor of its rest value (5.2 Tohm), split the walk into
-1.51 mV from R_eq and -0.21 mV from R_f, close to the ratio of 113 / C_I to 1 / C_f. Element
decks with the run's header and .spiceinit (a held on 2 pF, b driven with the tone) showed the
well sitting 110 mV above a at tt and 7.8 fA flowing into a, about the a-side junction's
saturation current. A smaller a-side junction cut that current at tt but raised R at ff_hot, where
the slower servo then let the rectified current through (+3.4 mV for a quarter of the junction,
estimated from the element decks' current and R, and an I-V symmetry of 5.4 there). Fix: the b-side device's gate area couples the well to
out, so the well follows part of the swing and the a side rectifies against the b side. dc_walk
at tt and ss_cold for a b-side width of 1.0, 1.2 and 1.25 um was -0.93 / -0.52, -0.40 / +0.31 and
-0.25 / +0.43 mV, and 1.5 um gave +0.54 mV at tt (dcwalk, extracted A1). 1.2 um balances the two
corners, and ff_hot reads +0.06 mV because its servo settles within the first window. The
junctions, R, the rest drop and the gmin shift are unchanged; the symmetry improved and the
coupling rose by about 0.4 fF. Note that the cancellation rests on the well's capacitance to the
substrate against the two gates, so the drawn well must keep its estimated area.

**An offset sample at ss_cold took the transient operating point.** In the first .op of sample 1
at ss_cold gmin and source stepping failed and ngspice's transient op ended with out at the rail,
S 237 mV and X 471 mV off their amplifiers' other inputs (offset, 30 samples, ss_cold, extracted
A1, the 0.42 um b-side device). That state is no dc solution. A .nodeset at that state, or at the
reference, made the same .op converge to out 0.19 mV above vref, and the R1 rerun at gmin 1e-18
converged from a plain start, so the failure is numerical and not a second state of the servo.
Fix: the offset bench sets out,
X, S, vi and both wells to the reference with a .nodeset, and after each .op it refuses the run
(no figure) when either amplifier's inputs are more than 20 mV apart. With the old cell and no
.nodeset, sample 1 now prints no figure. No .op fell back in 30 samples at tt, ss_cold and ff_hot
(offset, the run logs).

**The wider b-side device moved the wake-up residual at ff_hot.** With the 1.2/2 b side the
residual read -0.52 / -1.27 / -3.40 mV against -0.51 / -1.45 / -2.33 mV with the 0.42/2 cell
(wakeup, no samples, extracted A1), so wakeup_noise at ff_hot rose from 6.01 to 7.07 mV (limit 5,
missed with either cell). Scratch copies with the wider device in one element only put the
change in R_eq (-3.37 mV with it in R_eq alone, -2.35 mV with it in R_f alone). The wakeup
transient rerun with the wells saved shows the cause in the bench's start. Its first operating
point has out at 1.40 V and S at 1.14 V, and both wells settle there (R_eq's at 1.39 V). The 60 us
of power-down that follow cannot discharge a well whose time constant is milliseconds at ff_hot,
so R_eq's well still sits 0.34 V above S when S1 opens and drains into S for the rest of the run
(out falls about 0.5 mV per 100 us with the old cell and 0.7 mV with the new one). On silicon a
power-down between recording windows starts from wells near vref. Fixed by the wakeup bench's
start from the recording state's operating point (settle network notes below): with both changes
the residual reads -0.003 mV at ff_hot (table above).

**One offset sample at ss_cold still took the transient op with the mirror copies at 0.64.** With
the .nodeset and reltol = 1e-4, sample 22 at ss_cold failed gmin and source stepping and the bench
refused it (inputs 483 and 235 mV apart; signoff sim offset, 30 samples). gminsteps = 100,
srcsteps = 100, itl1 = 1000, abstol = 1e-15, vntol = 1e-7 or 1e-11 and reltol = 1e-5 all failed
the same way on that sample's deck; reltol = 1e-3, ngspice's default, converged (offset 0.32 mV).
On the reference-grounded rig vntol bounds out, S and X: on three other ss_cold decks reltol = 1e-3
read the offset, drop, gmin shift and shifts per fA within 0.2 uV of reltol = 1e-4. Fix: the bench
runs at reltol = 1e-3; all 90 samples at tt, ss_cold and ff_hot converge.

**Wide mode rectifies a low-frequency tone into out's level.** The tones_wide bench prints out's
mean shift under a 1 mV, 50 Hz and a 2.5 mV, 100 Hz tissue tone in wide mode, recording (design
review T1 and R22). In steady state the servo holds R_eq's mean current at zero, so out's mean
settles where R_eq, swung by out's tone against the quiet summing node, carries no mean current.
Nothing but R_f carries DC into x, so x's mean settles where R_f carries none. The bench finds both
offsets on the element alone, with b driven by out's swing at the amplitude of the channel's .ac
gain, a held by a DC source at s's or x's level above the substrate, and the well free. Newton's
method, with a twin instance 0.5 mV higher for the slope, runs until a step is under 5 uV and the
mean current over the last 0.2 s of a 1.2 s run matches that of an earlier window. Each run starts
the wells where the last one ended, since at ss_cold a well takes seconds to charge to the
swing's peaks. Where the servo settles within a run (f_low above 20 Hz, which is ff_hot) the
figure comes from the channel instead: 0.16 s at 5 us from the recording state, out's mean over
the last 40 ms against the recording state's level, and the element run again at that run's own
swing as a check of the method. The figures (signoff sim tones_wide at each corner, A1 extracted,
the rest schematic):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| out's amplitude, 1 mV at 50 Hz, .ac (V) | 0.108 | 0.096 | 0.100 |
| out's amplitude, 2.5 mV at 100 Hz, .ac (V) | 0.269 | 0.241 | 0.287 |
| out's mean shift at 50 Hz, wide_shift_50hz_mv | -3.44 | -4.45 | +34.53 |
| out's mean shift at 100 Hz, wide_shift_100hz_mv | -17.6 | -20.0 | +86.34 |
| the element at the .ac swing, 50 / 100 Hz (mV) | | | +30.59 / +87.25 |
| the element at the channel run's swing, 50 / 100 Hz (mV) | | | +34.56 / +86.73 |
| element's rest offset, against leak_drop (mV) | 0.179 | 0.422 | 0.756 |

At ff_hot the element at the channel run's swing (0.1077 and 0.2889 V) lands 0.03 mV and 0.4 mV
from the channel. At the .ac swing it reads 3.9 mV low at 50 Hz, where the channel's swing is 7 %
above the .ac one so close to f_low (33 Hz); the ff_hot row therefore takes the channel's figure. At
tt and ss_cold f_low is 0.26 Hz and 6 mHz, so the .ac swing is the mid-band one. The two elements
are the same cell under the same swing, so x's mean stays within 0.1 mV of rest by the element's
figures, and within 0.22 and 0.56 mV in the ff_hot channel runs. The 100 Hz figure at tt replaces
the -3.3 mV of the datasheet's lfp run, which after 0.3 s was still falling.

**ngspice's meas avg read the rectified current with the wrong sign.** The element's capacitive
current is about a thousand times its rectified one, and meas avg stops at the last time point
before its window's end. Over 20 ms of a 50 Hz swing at ss_cold it read +5.7e-17 A where the mean
with both ends interpolated is -2.0e-17 A. Fix: the bench writes the currents and
benches/measure/tones.py takes each window's mean with its ends interpolated.

**At reltol 1e-3 the well's charge balance moved with the time step.** At ss_cold, 50 Hz, the
mean current read -2.18, -2.38 and -2.50e-17 A and the well 19.1, 20.3 and 20.9 mV at a 20, 10 and
5 us step (8 s runs). At reltol 1e-5 it read -2.585e-17 A at 10 and 20 us alike, and at 1e-4
-2.56e-17 A. reltol 1e-5 stopped on a too small time step at ff_hot. Fix: reltol 1e-4.

**The settle test at 10 uV never passed at ss_cold.** Once the offsets had stopped moving, the
100 Hz instance's mean current still differed between two windows by the equivalent of 25 uV from
run to run, the floor of the simulation at reltol 1e-4. The search ran out of its 30 runs. Fix:
the test passes at 0.1 mV, and ss_cold then takes nine runs.

## Second cut: the settle network and the sequencer (issue 6)

The SOFT state and its switch S3 join the wake-up.

S3 is one lvt PMOS 1/8 from out to x, with its well on vref. In SOFT its gate takes the V_SG of a
diode-connected replica of 88 such fingers, whose source and well are also on vref and which
carries about 0.19 uA copied from vbp (a 3/15 standard pfet, turned round by an NMOS mirror). Both
sit in weak inversion, so R_m is set by U_T over the replica's current per finger and not by the
threshold. In RECORD a pull-up holds the gate at vdd. A minimum lvt PMOS with its source and drain
on x and its gate on fs_m turns on as S3 turns off and takes charge back from x. The replica runs
only while fs_m is high (OFF to SOFT): an NMOS switch on fs_m in the source of the mirror's output
device cuts its current in RECORD, and a twin held on under the mirror's input keeps the copy 1:1. The kit's n-well
diode (ps2nw) is drawn on S1's and S2's middle nodes and on S3's well, at estimated areas.

The sequencer is OFF, BIAS (8 cycles), SETTLE (fs_count), RELEASE (4), SOFT (56), RECORD, with
fs_m falling at the end of SOFT. The benches use fs_count = 80, so the design wake-up is
2.5 + 8 + 80 + 4 + 56 = 150.5 us.

Figures of the committed cell, with A1 simulated from its extraction (mirror copies at 0.64) and
the other blocks from their schematics, after the three second-cut branches were joined (`signoff
sim signoff/juramp.toml wakeup --corner C`, and stab):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tau_m = R_m C_f (us) | 9.82 | 11.22 | 8.77 |
| relaxation of the charge on x in SOFT, tau_x (us) | 12.98 | 14.27 | 12.40 |
| SOFT state's own frozen charge (mVrms) | 0.813 | 0.631 | 1.101 |
| charge frozen when S2 opens, before SOFT (mVrms) | 1.77 | 1.33 | 2.61 |
| frozen-charge estimate (mVrms) | 0.813 | 0.632 | 1.101 |
| residual (mV) | +0.22 | -0.33 | -0.003 |
| wakeup_noise, residual + 3 sigma (mV) | 2.66 | 2.23 | 3.31 |
| wakeup_us | 150.51 | 150.51 | 150.51 |
| wakeup_gmin_shift_mv | -0.010 | -0.331 | -0.0001 |
| pm_soft (deg) | 63.4 | 66.6 | 59.9 |
| planted fault fault_settle_slip, wakeup_noise (mV) | 5.44 | 3.99 | 9.41 |

In ten fixed-seed mismatch samples (the same run) wakeup_noise reads 2.58 to 2.73 mV at tt, 2.07
to 2.29 mV at ss_cold and 3.30 to 3.43 mV at ff_hot, and tau_m 8.88 to 10.87, 10.08 to 12.52 and
8.01 to 9.62 us; wakeup_us is 150.51 us in every sample. The mirror copies at 0.64 lowered pm_soft
by about 6.5 deg (70.0 / 72.9 / 66.1 deg with copies at 1). The plan bounds tau_m to 6-12 us at every corner, which
the nominal corners meet; in mismatch one ss_cold sample reads 12.52 us, where 56 SOFT cycles are
about 3.45 of the loop's envelopes against the plan's 3.5. That sample's residual is within
0.41 mV, and no change is made for it.
The planted fault's figures come from `signoff run signoff/juramp.toml --only faults`. It is caught at tt and ff_hot. At ss_cold the charge frozen when S2 opens is the
smallest of the three corners, and the fault's figure stays under the limit there.

**With the drawn A1, wakeup_noise read 6.01 mV at ff_hot.** The previous cell (two 1/4 devices in
series, 30-finger replica) gave a residual of -2.33 mV, a SOFT-state frozen charge of 1.18 mVrms
and tau_x = 23.8 us at ff_hot (3.08 mV at tt; signoff sim wakeup on main's cell). The notes
below trace it, from reruns of the bench's transient at ff_hot with x, s, the pseudo-resistors'
wells and S3's middle node saved, and from an .ac sweep of the tau_x probe. With every fix below,
ff_hot reads 3.39 mV.

**The transient began from an operating point that no wake-up has.** At the transient's first
.op the sequencer's outputs are still low, so the channel is unbiased and unparked (out 1.40 V, x
1.09 V at ff_hot). Parking then left the wells of R_f and R_eq 0.22 and 0.35 V above x and s, and
they leaked picoamperes into both nodes for milliseconds: out drifted -1.5 mV in RECORD. An OFF
state .op failed gmin and source stepping at ss_cold (ground on vss or on the reference, with or
without the fine tolerances). Fix: the transient takes the recording state's .op (V_DC's, which
converges at every corner) as its initial conditions, so the channel powers down from a settled
recording state. In a scratch deck at ff_hot, where the OFF state's .op converges, initial
conditions from it took the residual with the old S3 to -1.24 mV.

**The tau_x probe at 10 Hz measured the servo at ff_hot.** There f_low is about 30 Hz, and Q_X per
injected current rose from a plateau of 9.3 us (100 Hz to 3 kHz) to 23.8 us at 10 Hz (.ac from 1 Hz
to 1 MHz on the SOFT state). The SOFT state lasts 56 us, which the servo does not reach. A probe
at 1 kHz read the planted fault's isolated x as 158 us, 1 / (2 pi f) of a bare capacitor, and
bled away 30 % of its frozen charge (signoff sim wakeup on the patched copy, ff_hot). Fix: the
probe runs at 100 Hz, where the plateau reads within 3 % and an isolated x reads 1.6 ms.

**The planted fault's SOFT state had no operating point at ss_cold.** With x driven by nothing
in SOFT, the noise deck's .op fell back to a transient one with the ground on vss. Fix: the
noise deck takes the reference-grounded rig and the fine tolerances of the V_DC pair, and the
fault's SOFT .op then converged at ss_cold (a scratch copy of its deck). tau_m at ss_cold moved
from 10.86 to 11.22 us with it.

**S3's gate edge kicked its middle node.** When fs_m fell, the node between the two 1/4 devices
jumped by +266 mV and decayed over hundreds of microseconds, while out moved -0.5 mV after S3
opened. Fix: one 1/8 device. Alone it moved out by -0.78 mV after opening (0.48 fC into x at
ff_hot, signoff sim wakeup), so the dummy on fs_m was added. It takes back more than S3 gives, which
leaves the residual within 0.3 mV at every corner above.

**tau_m raised toward the top of its range.** The SOFT state's frozen charge falls as tau_m rises,
and ss_cold sets the limit of 12 us, so the spread across corners decides the figure at ff_hot.
SOFT-state .op decks with each corner's signoff header and .spiceinit gave tau_m at tt / ss_cold /
ff_hot of 8.34 / 9.58 / 7.19 us for two 1/4 devices with 30 replica fingers of 1/4, 10.47 / 12.56 /
8.75 for one 1/8 against 36 fingers of 1/4, 9.44 / 13.51 / 6.99 for one 0.42/4 against 60 such
fingers, and 7.18 / 7.97 / 6.48 for one 1/8 against 60 fingers of 1/8. Replica and switch of the
same 1/8 geometry track best. 88 fingers give 9.81 / 11.01 / 8.77 us there, and 9.82 / 11.22 / 8.77 us in
the wakeup bench. The SOFT state's frozen charge at ff_hot fell from 1.18 to 1.10 mVrms.

**R_m tuned outside signoff read three times low.** A deck run by hand without the run's
.spiceinit (ngspice's HSPICE mode, ngbehavior=hsa) gave R_m = 11.9 Mohm at tt, but the same
cell in the wakeup bench gave 35 Mohm: without that mode the 30-finger replica's threshold read
0.481 V against 0.411 V for the one-finger switch. Fix: every figure above comes from signoff
sim, and the standalone deck was tuned with the run's .spiceinit.

**R_m did not track with the replica at L = 2 um.** With S3 and the replica at L = 2 um, tau_m read
24.6 / 32.4 / 18.4 us at tt / ss_cold / ff_hot (a standalone deck with the run's header and
.spiceinit). The diode's V_DS follows its threshold (0.09 V at ff_hot, 0.40 V at ss_cold), so its
drain-induced shift moved the current that sets V_SG. L = 4 um gave 24.1 / 30.1 / 19.6 us, and
three times the replica current 9.3 / 11.1 / 8.0 us; a 3/15 source then centred it at 8.3 / 9.9 /
7.2 us (8.40 / 10.22 / 7.26 us in the wakeup bench).

**The combined models have no n-well diode.** sky130_fd_pr__model__parasitic__diode_ps2nw exists
only in the kit's ngspice tree, and signoff's netlister turns every sky130_fd_pr__ instance into a
subcircuit call and drops an .include inside a cell. Fix: cells/ps2nw_diode.spice wraps the kit's
model as the combined models wrap their diodes, and `[spice] include` reads it. Its capacitance
multipliers stay at 1, because they live in the kit's ngspice corner files; the leakage does not
depend on them.

**The SOFT state's operating point fell back to a transient one.** Once the bench-side VCVS that
sum Q_X/C_f were added, the .op of the SOFT state at tt ended by the transient fallback with out at
0.42 V, and the RELEASE state's at ss_cold at 0.72 V (the tera-ohm servo nodes). Fix: itl1 = 3000
in the noise deck (itl1 = 1000 still failed RELEASE at ss_cold), and the bench refuses either
operating point if out is more than 20 mV from V_DC.

**The SOFT-state estimate alone missed the planted fault.** With S3 gated by fs_c, S2 and S3 open
together, yet the SOFT state's .noise read 0.06 mVrms, since x is then already isolated in SOFT and
holds the charge frozen when S2 opened. Fix: the bench adds the RELEASE state's frozen charge
(2.29 / 1.65 / 3.55 mVrms), decayed over SOFT's measured length by exp(-T_soft / tau_x), with
tau_x from an .ac probe current into x. The fault then read 7.1 mV at tt and 11.7 mV at ff_hot
(signoff sim wakeup on a patched copy, first A1); at ss_cold its SOFT operating point, with x
floating, fell back to a transient one, so the bench gave no figure there. The figures of the
fault on the present cell are in the table above.

**fs_count re-derived at ss_cold.** On the first A1, with BIAS = 8, RELEASE = 4 and SOFT = 56, fs_count = 64 left a
residual of -1.73 mV at ss_cold (3.67 mV with the noise), 80 left -0.27 mV and 100 +0.44 mV
(signoff sim wakeup at ss_cold). 80 is used. At ss_cold vbp is within 1 mV of its final value 5.3 us
after en rises and vcn within 1 mV at 6.0 us (the wakeup transient with both lines saved), so
BIAS = 8 leaves 2 us.

**The replica loaded the reference while recording.** The replica's source and well sit on vref,
so its 0.19 uA came from the reference in every state that biases it: 194.5 nA through the power
bench's vref meter while recording at tt, 190.4 at ss_cold and 196.6 at ff_hot (design review T4), or 12 uA for a
64-channel chip. Fix: the replica runs only while S3 can close. The switch sits in the source of
the mirror's output device, so the mirror's input keeps drawing its 0.19 uA from vdd in RECORD
and the junctions on x and s are unchanged. The first cut placed the switch between xmr3p and the
mirror's input instead, which also saved that current, but xmr3p's drain then swung across the
supply when fs_m fell and its gate-drain capacitance kicked the shared vbp line. out left V_DC by
+5.1 mV 10 us after S3 opened, and wakeup_us read 160.41 / 153.23 / 166.21 us at tt / ss_cold /
ff_hot against 150.51 us (signoff sim wakeup). With the switch in the output's source they read
150.51 us again. Figures of the final cell (signoff sim power, wakeup and stab at each corner, A1
extracted, the rest schematic):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vref current while recording, ivref_record_na (nA) | 8.5e-5 | 6.9e-6 | 0.0035 |
| the same with the replica always on (nA) | 194.5 | 190.4 | 196.6 |
| idd_ua | 14.226 | 14.257 | 14.145 |
| ipd_na | 4.14 | 3.60 | 4.93 |
| ipd_vref_na | 4.10 | 3.58 | 3.34 |
| ibias_pd_v (mV) | -0.41 | -0.45 | -0.39 |
| wakeup_us | 150.51 | 150.51 | 150.51 |
| wake-up residual (mV) | +0.36 | -0.29 | +0.19 |
| wakeup_noise (mV) | 2.68 | 2.09 | 3.33 |
| wakeup_gmin_shift_mv | -0.0095 | -0.331 | -0.0001 |
| tau_m (us) | 9.91 | 11.33 | 8.85 |
| pm_soft (deg) | 63.45 | 66.67 | 59.95 |

V_DC of the wakeup bench rose by 0.2 mV at each corner, the replica's current no longer dropping
across the rig's 1 kohm reference resistance. The residual moved by +0.13, +0.10 and +0.18 mV
against the same bench on the previous cell (0.23, -0.39 and 0.01 mV); the shift is well inside
the noise row's margin and was not traced further. The replica still draws its current through
each wake, so a wake takes about 195 nA from vref for about 150 us, from BIAS to the end of SOFT,
and the bench's vref steps up by 0.2 mV when fs_m falls. In the ten fixed-seed tt samples of
wakeup_mismatch (`--samples 10`) wakeup_us is 150.51 us in every sample, wakeup_noise 2.59 to
2.72 mV and tau_m 9.28 to 11.30 us.

## Second cut: layout of the main amplifier (issue 6)

A1 is drawn by layout/juramp_ota.py (klayout.db), which reads every device's size from
cells/juramp_ota.spice and places them in bands stacked upward, each in its own tap ring: the NMOS
mirrors' degeneration array, the NMOS cascodes and mirrors (one row of two-finger units,
M3 M5 M4 M6 M6 M4 M5 M3), the input pair in a well on the tail (two rows, A B B A over B A A B, a
dummy finger at each row end), the two PMOS cascodes in wells on their own sources, the vdd well
(the PMOS mirror as M8 M9 M9 M8, the tail source and the power-down pull-up), and the PMOS
degeneration array with the cascode-bias unit. Every net runs on one met2 trunk left of the bands;
each bus reaches its trunk on met1, and tap bars between the rows of a band keep every diffusion
within the latch-up distance of a tap. The inputs and the output are kept apart by the supply
trunks. Each device kind (lvt and standard pfet, nfet, res_high_po of 0.35 and 0.5 um) was first
drawn alone and checked with signoff extract and the drc and lvs checks of a scratch
configuration before the core.

**A floating dummy resistor broke every channel bench.** The first extracted A1 read a gain of
-7.5 dB in the channel (signoff sim ac at tt): the resistor arrays' end dummies had their heads
joined but tied to nothing, LVS drops a shorted dummy, but in the extracted netlist the node
floated, the .op found a singular matrix and fell back to its transient op. Fix: each dummy's
heads reach the ring's bottom side on li, under the met1 lines (gain 40.7 dB).

**The pair's dummies are devices.** netgen drops a dummy whose terminals are all one net, but the
pair's end dummies have their gates on inp and inn (a third gate net has no bar in a row), so
they stay in the comparison. The schematic lists them (xmd1, xmd2, drains and sources on the
tail); each input carries one dummy finger per row.

**Sizes snapped apart.** The first full core broke li.1, ct.1 and licon.1: a 0.17 um cut whose
corners fell on odd 2.5 nm points snapped to 0.165 or 0.175 um. Fix: the script snaps a box's
corner and keeps its size.

**Wire loads.** The schematic lost its estimated wire loads and the estimated well capacitance
when the layout joined: the channel benches simulate the C-only extraction, which carries the tail
well's 0.37 pF to the substrate and the trunks' coupling (inn to out under 6 fF once a supply
trunk runs between them, from 14 fF with the trunks in port order; signoff extract, tt).

## Sequencer bench and reset test (issue 7)

The command bench `seq` (benches/seq.py) compiles and runs two testbenches in Icarus 13 and
prints `failures` and `unknowns`. tb/juramp_seq_tb.sv clocks the sequencer at 1 MHz and drives
two copies of the channel's model (model/juramp_channel.sv) from its switches. One copy keeps the
model's typical defaults. The other carries a 12 mV output offset, so it parks 12 mV from its DC
level and meets the 5 mV check at ready only if SETTLE has run. A monitor judges every change of
the outputs: the code must be a state, follow the table's order, change exactly one switch, and
raise ready only as fs_m falls. On free-running wakes with fs_count 0, 1, 80 and 255 it also
checks each state's length and the synchroniser's 2.5 cycles from pd's fall (pd falls on a
falling clock edge). pd and rst_n are then asserted inside every state, with the clock running
and with it stopped, and the outputs must be OFF 1 ns later. After a release with the clock
stopped, the sequencer must hold OFF until the clock returns and reach BIAS on its third edge.
tb/juramp_seq_reset_tb.sv checks every output of three sequencers for X or Z: one held in reset
from time 0 with its clock running, and one each cleared by rst_n and by pd before any clock
edge, then every half cycle for 200 cycles after the release.

`signoff sim signoff/juramp.toml seq --corner tt` (model at c338e6a, its tt defaults from the
block run): failures = 0 over 6747 checks, unknowns = 0 over 8421, with the mode pin's cases below. The model's out as ready rose
was within 0.0004 mV of its DC level on the wakes with fs_count 80 and 255, and within 0.66 mV
5 us later, once the model's frozen-noise draw had landed (a copy of the bench that printed the
errors). With fs_count 0 and 1 the offset copy was 10.6 mV short of its DC level, so that copy is
judged only from fs_count 80 up. The first cut of the model (6effffb) gave the same counts.

**Every check passed on its first run.** To show that the checks can fail, copies of
rtl/juramp_seq.sv were changed by hand and run through both testbenches (same counts with
either model): SOFT one cycle short
gave 4 failures, BIAS one cycle short 4, fs_count 0 acting as 2 gave 1, SETTLE cut to one cycle
12 (with the offset copy's out 10.4 to 10.6 mV off at ready), a one-flop synchroniser 16, no asynchronous
clear 60 failures and 12 unknowns, a RELEASE code that changes two switches 94, the state left
out of the clear 137 failures and 18 unknowns, and ready left undriven 383 failures and 1203
unknowns.

**The planted fault.** tests/faults/ready_early.patch decodes ready from the next state, so it
rises in the last cycle of SOFT. On a patched copy, `signoff sim signoff/juramp.toml seq --corner
tt` printed failures = 208 and unknowns = 0. Each of the 57 rises of ready was flagged as ready
rising before RECORD, as an unknown code and as an out-of-order step. The re-runs added ready
falling a cycle early and RECORD with ready low lasting two cycles, and the unknown code at time
0 added one.
tests/test_seq_bench.py repeats this on a copy. The whole `signoff run signoff/juramp.toml` later
caught it as well (faults: 3 of 3 passed).

**$countones miscounted in Icarus 13.** In a small test program compiled with `iverilog
-g2012`, `$countones(a ^ b)` of two 5-bit variables whose difference has two ones gave 18, and
17 on a later compile. The monitor counts the changed switches in a loop instead. Note also that
`before` and `instance` are keywords under -g2012, so names using them fail to compile.

**A precaution not yet needed.** The monitor judges each change 10 ps after it, in case outputs
decoded through logic settle over several delta cycles. Judging at once gave the same 740 checks
and no failure with the present RTL, in which every output comes from a flop.

## Sequencer flow (issue 7)

The sequencer is placed and routed by the kit's stock OpenROAD flow (ORFS, platform sky130hd)
through flow/run.sh, which `make flow` and the flow bench both call. The flow runs out of tree:
its work folder is build/flow, or the bench's own run folder ($SIGNOFF_DIR/orfs), and $FLOW_HOME
is only read. Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang). After
the flow the script runs the platform's KLayout DRC deck on 6_final.gds and one OpenSTA session
(flow/sta.tcl) on 6_final.odb with the flow's SPEF and both corners' Liberty. flow/figures.py then
prints the bench's figures. The violations figure is the last detailed-routing count, plus the
violating nets of the antenna check after the last routing, plus KLayout's markers. The slacks
are the worst over the two corners. A failed step, a missing report, an unparsed slack, a slack
with no path behind it, or any finding of check_setup makes the script exit non-zero with no
figure.

The repair corners are sky130_fd_sc_hd ss_n40C_1v60 (slow) and ff_n40C_1v95 (fast), which lie
outside the channel's 0 to 70 °C and 1.7 to 1.9 V at both ends, with HOLD_SLACK_MARGIN = 0.1 ns.
flow/constraint.sdc sets these constraints:

| port | constraint | reason |
|---|---|---|
| clk | 1000 ns, uncertainty 1.0 ns setup and 0.1 ns hold | the channel's 1 MHz clock |
| fs_count[7:0] | input delay 0 to 200 ns | a register of the chip in the same clock domain |
| en, park, fs_r, fs_c, fs_m, hp_on, ready | output delay 0 to 200 ns, 10 fF | the settle network's switch inverters and wire |
| pd, rst_n | set_max_delay 20 ns without clock latency, no hold or removal check | asynchronous clear (below) |
| hp | set_max_delay 20 ns without clock latency, no hold check | asynchronous, into a two-flop synchroniser |
| every input | driven by sky130_fd_sc_hd__buf_2 | on-chip logic |

Cells and nets carry a 5 % derate (set_timing_derate -early 0.95, -late 1.05) in the flow and in
the figures' session. pd and rst_n clear the sequencing flops through one AND gate, and rst_n
alone clears the mode's synchroniser and hp_on. Their release can fall at any phase of the clock,
because in OFF every flop's next value equals its reset value for the first edge, and the only
flops that then load a 1 (run_sync[0] and hp_sync[0]) are retimed by the second flop of their
synchroniser. They therefore keep only a
bound on how late the clear reaches the last flop, which is what the setup figure checks.

Figures (`make flow`, and `signoff sim signoff/juramp.toml flow`, which gave the same numbers):

| figure | value | path |
|---|---|---|
| violations | 0 | routing 0, antenna 0, KLayout DRC 0 |
| setup_slack_ns | 18.723 | slow: rst_n to count_q[2]'s set pin, against the 20 ns bound |
| hold_slack_ns | 0.105 | fast: run_sync[0] to run_sync[1] |

The worst register path (fs_count[0] to count_q[7]) has 793 ns of setup slack at the slow corner.
The routed block has 20 flops and 235 standard cells without fill (52 taps, 33 timing-repair
buffers, 3 clock buffers) on a 5124 um^2 die (71.6 um square). A whole run takes about 3 minutes on two
cores. doc/seq_layout.png is drawn from build/flow by `layout/png.py seq`.

**The hot slow Liberty was not the slow one.** The first flow repaired at ss_100C_1v60. Timing
the same routed design (build/flow, flow/sta.tcl) with ss_n40C_1v60 read a setup slack of 18.82 ns
against 19.09 ns, since at 1.6 V the sky130_fd_sc_hd cells are slower cold than hot. Fix: the slow
corner is ss_n40C_1v60. The fast corner stays ff_n40C_1v95, because ff_100C_1v95 read a larger
hold slack (0.120 ns against 0.1075 ns on that design).

**The platform's DRC deck asks for four threads.** sky130hd.lydrc sets threads(4), more than the
two cores that a run may take. Fix: run.sh runs a copy of the deck, made at run time in the work
folder, with threads(1) (7 s on this block).

**report_worst_slack takes no corner.** The first flow/sta.tcl stopped with STA-0562 on
`report_worst_slack -corner`, and run.sh failed as it must. Fix: `worst_slack -max|-min -corner`.

Not done: the flow's own LVS (`make lvs` fails as installed) is not run. Both corners use the
flow's one OpenRCX extraction, not a minimum and a maximum RC. The port budgets from the mean
clock arrival that the sign-off's timing check of a digital block asks for are not used, because
this configuration is of kind models and has no such check, so the SDC times the ports from the
ideal clock edge, and the stock flow repairs after clock tree synthesis as it is.

## Sequencer: the mode pin hp

The user's mode pin hp is asynchronous and reaches the sequencer's logic through a two-flop
synchroniser. The sequencer drives the channel's mode switch hp_on from a flop, like every other
output, and changes it only where R_fs shorts the servo: in SETTLE, or in OFF, where park holds
every node. A change of hp while recording drops ready and walks back to SETTLE one switch a
cycle, in the reverse order of the wake: ready falls, then fs_m, fs_c and fs_r close. hp_on
takes the new mode one cycle after fs_r closes, and SETTLE, RELEASE and SOFT then run as in a
wake, so that neither mode's servo state nor the switch's charge reaches out at the other mode's
time constant. The state code carries a seventh bit for the way back, so RECORD with ready low
and the two steps that reuse SOFT's and RELEASE's switches are states of their own, and
(fs_r = 1, fs_c = 0) stays unreachable.

| hp changes in | what follows |
|---|---|
| OFF | hp_on follows on the third rising edge while the clock runs; with the clock stopped it holds |
| BIAS | hp_on changes on SETTLE's first edge, and SETTLE then runs fs_count cycles |
| SETTLE | hp_on changes on the third rising edge, and SETTLE restarts its fs_count cycles |
| RELEASE | back to SETTLE (fs_r closes), then as in SETTLE |
| SOFT | fs_c, then fs_r close, then as in SETTLE |
| RECORD | ready falls, then fs_m, fs_c and fs_r close, then as in SETTLE |

With hp changing between two clock edges in RECORD, ready falls on the third rising edge after
the change (2 to 3 cycles later) and stays low for max(fs_count, 1) + 64 cycles: three steps back,
one for the mode, SETTLE, RELEASE's 4 and SOFT's 56. ready therefore rises again
max(fs_count, 1) + 66 to + 67 cycles after hp's change, 146 to 147 us with the benches'
fs_count of 80. A change that returns before SETTLE still re-runs the wake, without the mode's
cycle (max(fs_count, 1) + 63 cycles low). A change within SOFT's last two cycles reaches the
logic after RECORD has begun, so ready is high for one cycle before the re-run. A pulse of hp
that no rising edge samples has no effect.

Reset alone clears the synchroniser and hp_on, to wide mode. pd leaves them running: hp_on keeps
the spike-mode element in its mode through power-down (the element's bias is held there too,
design review R20) and follows hp in OFF while the clock runs. After a reset the synchroniser
holds 0 for one edge, so the release of rst_n cannot upset hp_on, whose next value in OFF is the
synchroniser's output. A sequencer that has seen neither rst_n nor a clock edge has an undefined
hp_on while parked. It takes hp in OFF within three edges of a running clock, or in SETTLE on its
first wake.

The bench (tb/juramp_seq_tb.sv) changes hp in every state, twice in quick succession, and back
before the change takes effect, with pd and rst_n asserted during a re-run. Its monitor accepts
the way back only in the stated order, one switch a cycle, and the mode's change only in OFF or
SETTLE with the sequencing outputs unchanged. A check on every rising edge asserts that a pending
change is answered on that edge in RECORD, SOFT, RELEASE and SETTLE and ignored elsewhere. The
re-run's SETTLE is timed from the mode's change, and ready must rise with hp_on equal to the
synchronised hp. The reset test drives hp and counts hp_on among the outputs. It does not
judge hp_on of the sequencer cleared by pd alone until that sequencer's wake reaches SETTLE.
`signoff sim signoff/juramp.toml seq` gave failures = 0 over 6747 checks and unknowns = 0 over
8421. tests/cases/seq_cosim_smoke.sp runs a re-run through d_cosim and times each edge of it;
with hp and pd swapped in the input vector, or hp_on and ready in the output vector, it counts
11 failures.

Changes to copies of the RTL were caught by the bench: hp_on changed in RECORD without a re-run
(73 failures), hp_on changed in SOFT without the way back (15), the way back skipping SOFT's
switch (36), SETTLE not restarting after the mode's change (27), hp_on not following hp in OFF
(103), and a one-flop synchroniser (42).

**A false pass and a false failure from the bench's own synchroniser.** The first bench compared
hp_on at ready's rise with its copy of the synchronised hp 10 ps after the edge, when the copy
already held the edge's new value. A change within SOFT's last two cycles then read as a failure
although the logic had not yet seen it. Fix: the bench compares with the value that the edge
sampled, and the case is kept as a bench case with its one-cycle ready.

**hp_on stayed unknown in simulation.** In the reset test's sequencer cleared by pd alone, hp_on
was still X two hundred cycles after the clock started. Its flop loaded in OFF only from
synchroniser flops that had not yet seen hp, and in SETTLE an unknown comparison never took the
branch that loads the mode. Fix: SETTLE loads hp_on from the synchronised hp on every edge, which
is the same logic, since hp_on holds its value whenever the two agree.

**The flow stopped on an unconstrained endpoint.** A false path from hp left the first
synchroniser flop's D pin with no constraint, and check_setup's finding made flow/run.sh exit
with no figure. Fix: hp keeps a 20 ns bound to its first flop and no hold check, like pd and
rst_n.

## Model (issue 7)

The model's parameters come from one ngspice run of the leaf blocks side by side on one bias
cell, with the simulator's ground on vref as in the wakeup bench, so that the pseudo-resistors'
small-signal resistance at 1 uHz and the leakage into s are resolved by vntol. At tt the ideal
ratio C_el/C_f is 41.00 dB, and three figures bring the mid-band gain down to 40.67 dB: A1's
open-loop gain (6112, 0.16 dB), the coupling from out into s (2.2 fF, 0.14 dB through C_I and the
integrator) and the settle network's and R_f's capacitance from x to out (2.2 fF, 0.03 dB). A1's
input capacitance (1.29 pF) moves it by 0.005 dB only. The upper pole takes another 0.02 dB at
1 kHz. With these the model's gain at 1 kHz lay 0.038, 0.035 and 0.019 dB from
the transistors' at tt, ss_cold and ff_hot (`signoff sim signoff/juramp.toml model --corner ...`,
A1 extracted, the rest schematic), and 0.038, 0.035 and 0.021 dB after A2's change in the
`signoff run signoff/juramp.toml` that ends SIGNOFF PASS.

A1's own coupling from inn to out is not measured: with inn driven and out held, the current into
out is dominated by A1's transconductance, whose phase lag at 1 kHz would read as capacitance. Only
the capacitance into inn is taken from A1, and the coupling from x to out comes from the passive
blocks.

**Vectors lost between analyses.** The first block run printed no swing_hi and no a_ol (model
bench, tt): a `let` made after one `op` or `ac` belongs to that analysis's plot, and the next
analysis starts a new plot, so a `print` of both after a second analysis found nothing. The bench
failed on the missing figure, as it must. Fix: each figure is printed right after its analysis.

**A divide that ngspice refused.** `let c = -imag(i(vdi)) / (2 * pi * 1000)` in the ac plot
stopped the run with "argument out of range for divide" (model bench, tt). The cause was not
found. The constant 6283.18531 is written out instead.

**f_low 10 % low from two sections in cascade.** The first model let R_f relax the electrode's
charge as a high-pass section of its own, in cascade with the servo's. Its f_low came out 0.233,
0.0051 and 30.6 Hz against the ac bench's 0.259, 0.0057 and 33.4 Hz. Writing the charge balance
at x with the integrator shows that R_f (and R_m in SOFT) return out to its level through C_f in
parallel with the servo, so the two corners add into one high-pass section, w_servo + 1/(R_f C_f),
and the second pole left over lies near w_f / (R_eq C_I (w_servo + w_f)), far below. Fix: one
restoring state at that sum. The model's f_low is now 0.268, 0.0059 and 34.9 Hz, 3.6 to 4.5 %
above the ac bench.

**A tone fit's leak.** The fit of a tone beside an offset and a linear drift reads a tone at twice
the frequency as 1.2 % of its amplitude over 5 ms, because the drift term correlates with it
(tests/test_model.py). The gain run has no second harmonic to speak of, so the test bound is 2 %.

**pd on a clock edge.** The first wake train read ready 151 us after pd in Icarus and 150.5 us in
Verilator (`make model-wake`, tt): every wait in the train was a whole number of half microseconds, so pd fell
exactly on a rising clock edge and each simulator ordered the two differently. Fix: pd falls a
quarter period off the edge. Both then read 150.8 us and the same 1.92 mV worst error.

### Spike mode (third revision)

The model takes R_hp as one resistor across R_eq, its resistance at rest from a block run of the
element alone, and the element's coupling from out to s at 1 kHz beside C_c. At tt the element's
real part stays within 0.2 % of its rest value up to 100 Hz and is 9 % higher at 1 kHz, and its
coupling grows from 0.03 fF at dc to 2.5 fF at 1 kHz (scratch ac sweep of the element on the model
bench's bias cell). The model's lower corner lay 2.6, 1.9 and 0.6 % from the transistors' at tt,
ss_cold and ff_hot, so the lag of the element's RC line needs no section of its own.

**The channel deck could not find R_hp.** The first model run after the spike mode's element
stopped on "unknown subckt ... juramp_hp" (model bench, tt): the bench's cell list predates the
element, so the netlist that signoff writes lacked it while the channel instantiates it. Fix: the
model bench lists juramp_hp. The wakeup bench's cell list lacks it in the same way.

**An open hp silenced the channel.** With hp left unconnected (z), the continuous assignment
hp ? R_eq || R_hp : R_eq gave 0 in Icarus, so w_servo was infinite and the servo took every signal
off out without a message (scratch bench, hp open). Fix: the model stops with a fatal message when
hp is unknown while the channel is on, and a test holds it to that.

**Real variables in always_comb.** The first spike-mode model computed its mode-dependent corners
in an always_comb block, and Icarus warned on every real assignment that it cannot be synthesised.
Fix: continuous assignments, which also evaluate at time zero.

**Wide mode loses its operating point at ss_cold.** With R_hp in the channel and hp_on low, the
transistor channel's operating point at ss_cold fails gmin and source stepping and converges only
through the transient fallback, with out at 45 mV and s at 0.59 V (model bench's wide-mode deck;
the ac bench reads a gain of -6.6 dB there). The same deck with the element removed converges with
out at vref. In wide mode the element's i_ref switch is open and its followers' line sits at
28 mV, so the chain's sections and followers float, held only by junction leakage and
gmin = 1e-17 S. Open: the element's cell is not this block's, and the model bench prints no figure
at ss_cold until the wide-mode channel converges there.

## A2's noise share (issue 7)

The noise bench now books ngspice's per-device noise summary to the blocks
(benches/measure/noise_share.py), and the row noise_a2_share holds A2's share of the output noise
power under 40 % at every corner (first-cut review F6).

**A2 had 42 % of the noise power.** With the per-device summary of the noise bench, A2 carried
41.9 / 42.5 % of the power at tt / ff_hot, A1 50.3 / 49.5 %, the bias cell 4.6 / 5.4 % and the
electrode's 5 kohm 3.2 / 2.6 %. Of A2's part, 29 % of the whole came from its input pair's
thermal noise (the pair's 1/f was 3 %), the rest from its mirror degeneration and second stage
(schematic, scratch copy of the noise deck with the summary argument).

Attempts, each `signoff sim signoff/juramp.toml noise` at tt or ff_hot on the schematic:

1. Half the pair's area (300/3, nf 10), to lower the noise gain 1 + C_S/C_I through the pair's
   gate capacitance at S: noise 4.95 uVrms at tt but A2's share rose to 43.6 %. The pair left deep
   weak inversion, and its thermal noise grew more than the noise gain fell. Dropped.
2. Nine tail units (4.5 uA) with the mirror as it was: 37.1 % at tt, 40.6 % at ff_hot, and with ten
   units the noise at ff_hot read 9.8 uVrms. The mirror's six degeneration units at the higher
   current lifted x1 to 1.09 V, and the pair's drain-source voltage fell to 66 mV (scratch .op), so
   the pair left saturation.
3. Kept: nine tail units, four degeneration units a side (the same drop at the new current), five
   offset-balance units (m1's drain 16 mV below x1 at tt, against 28 mV above with eight units at
   3 uA), and nine Cc units so that gm1/Cc stays where it was. Six Cc units gave pm_opamp 45.9 deg
   at ff_hot and eight gave 56.0. Six nulling-resistor units gave 52.9 deg at ff_hot but 29.3 at tt
   and 15.6 at ss_cold, so the nulling resistor stays at four units.

Figures with the kept A2 (`signoff sim signoff/juramp.toml ac noise stab power psrr thd dcwalk
wakeup record offset --corner tt,ss_cold,ff_hot --samples 0`, A1 extracted, rest schematic):
noise 4.75 / 4.28 / 5.57 uVrms (was 5.01 / 4.50 / 5.87), A2's share 34.7 / 34.2 / 35.1 %,
pm_opamp 88.3 / 66.7 / 59.9 deg, idd 14.2 uA, wakeup_noise 2.55 / 2.20 / 3.15 mV, offset -0.13 /
0.14 / 0.38 mV without mismatch, psrr 77.0 / 69.2 / 66.2 dB (was 78.6 / 71.0 / 66.7), pm_follow 73.5 / 69.6 / 69.4
deg (was 72.8 / 67.7 / 69.2). Gain, f_low, f_high, thd, dc_walk, pm_main, pm_servo, pm_soft and
pm_settle moved by less than 0.2 of their units. The pair's drain-source voltage is 0.27 V or more at every corner
(scratch .op). At the four crossings (stab, noise and power) pm_opamp is 62.9 deg or more, A2's
share 34.2 to 34.5 % and the noise 5.68 uVrms at most (ff_hot_lowv).

The stretch row (4 uVrms) is still not met, and it is out of reach within the supply-current row.
At ff_hot the noise power must fall to 52 % of today's (4.0 against 5.57 uVrms). Even without A2
the noise there would be about 4.5 uVrms (A2 35 %). A1 carries 55 % of the power, nearly all of it
thermal noise that falls as 1/I in weak inversion, and idd leaves it 1.8 uA of the 16 uA row
(14.2 uA now), which would take about 8 % off the channel's noise power, not 48 %. The stretch
row gates nothing and is printed as missed in every run.


**The wakeup bench's SOFT operating point fell back in a tt mismatch sample.** With the new A2, the
first full `signoff run` gave no wakeup_mismatch figure for tt sample 3: the SOFT state's .op of
the frozen-charge deck failed gmin and source stepping at reltol 1e-4 and took the transient op,
1.9 mV off V_DC. A .nodeset of the recording state's node voltages did not help. At ngspice's
default reltol, as the offset bench runs (N3), it converged within 0.1 uV of V_DC, and the tt
nominal figures were unchanged to five digits. Fix: the SOFT and RELEASE operating points at the
default reltol (benches/wakeup.py).

**Open: the gmin reruns of some ss_cold mismatch samples do not converge.** The R1 pair reruns the
recording .op with gmin at 1e-18 S. With the new A2 that rerun took the transient op in 3 of 10
ss_cold samples of the wakeup bench (`signoff sim signoff/juramp.toml wakeup --corner ss_cold
--samples 10`, out 0.8 V off) and in 2 of 30 of the offset bench (samples 1 and 4, where signoff
notes the fallback). With the previous A2 the wakeup bench's first four ss_cold samples converged.
Neither reltol 1e-3, 3000 Newton steps nor a .nodeset of the first .op's node voltages brought
sample 1 to a dc solution. The rows that gate the gmin reruns are judged at the three nominal
corners, where they read -0.010 / -0.33 / -0.0001 mV, and the wake-up's mismatch rows at tt,
where every sample converges; the ss_cold samples' offsets come from the first .op, which
converged. So the gmin independence of the output level (R1) is shown at the nominal corners
but not for every mismatch sample at ss_cold.

## Datasheet (issue 7)

The datasheet's tables are written by doc/results.py from the values and logs of a `signoff run`,
and its sweeps and responses run in their own configuration (benches/plots/juramp_plots.toml,
`make plots`), which adds four benches to the channel's. The supply-step bench brings its own
supply source, so the rig is split into rig.inc (the supply) and rig_chip.inc (the rest).

**A foreach variable ran into the file name.** The first thd_sweep wrote one table named thd_ for
every amplitude: in `wrdata thd_$amp_mv.dat` ngspice read the variable's name up to the extension.
After the first transient the ac plot's gain was out of scope, so every later amplitude failed
("RHS invalid"). Fix: `set table = thd_{$amp_mv}.dat`, and the gain goes into a variable before
the loop.

**doc/crossings.py broke with the results script.** The rewritten doc/results.py dropped the
function that doc/crossings.py imports, and `make crossings` stopped after its runs. Fix: a
`table` function for other corners, which both scripts use.

**A large low-frequency tone moves out's mean (open).** The review at the end of issue 7 asked for
a large input below the band and a supply step, which no row had covered. The lfp bench (2.5 mV
at 100 Hz, out 0.27 to 0.29 V amplitude, 0.3 s) moved out's mean by +86 mV at ff_hot, where the
servo settles in a few milliseconds; at tt it was -3.3 mV after 0.3 s and still falling by
2.2 mV per 100 ms, and at ss_cold under 0.1 mV (`signoff sim benches/plots/juramp_plots.toml lfp
--corner tt,ss_cold,ff_hot`, A1 extracted, rest schematic). Scratch copies at ff_hot read +51 mV
for 2.5 mV at 10 Hz (out 0.14 V) and +4.7 mV, still moving, for 1 mV at 10 Hz. The dc_walk row
drives 0.3 V at 1 kHz, where the pseudo-resistor's wider b-side gate makes the two sides'
rectified currents cancel (1.6 mV at ff_hot). That cancellation does not hold at 100 Hz and
below. The cause is not isolated: the pseudo-resistors are the likely one, since linear
resistors in their place took THD at ff_hot from 1.33 % to 0.09 % (above). No fix was tried in
this issue. It is listed in signoff/pending and in the datasheet's application notes.

**Supply step.** The supply_step bench (50 mV in 1 us, recording) moved out by 2.0 / 2.0 / 3.1 mV
at its peak, 0.8 / 2.0 / -1.4 mV 2 ms later, and 2.7 / 3.5 / 2.5 mV on the step back (tt /
ss_cold / ff_hot, `signoff sim benches/plots/juramp_plots.toml supply_step`).
