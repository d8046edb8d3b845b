* offset: output DC level against the integrator reference, recording state (one mismatch sample
* a run). Also prints the drop across R_eq, out - S (design review R2), how far out moves when
* gmin drops tenfold below the configured value, from 1e-17 to 1e-18 S (R1), and out's shift per
* fA injected into S and into X (datasheet figures; the kit's MOS models have no gate leakage).
.include ../cells/juramp_channel.spice

.param hp=0
.include rig_vref.inc
vsig tissue vref dc 0

* leakage injected into S and into X, off for the offset itself
iinj_s 0 xdut.s dc 0 ac 0
iinj_x 0 el dc 0 ac 0

* start the tera-ohm nodes at the reference. From a plain start some mismatch samples at ss_cold
* failed gmin and source stepping and took the transient op, which ends with the servo still
* slewing (out at the rail), not at a dc solution
.nodeset v(out)=0 v(el)=0 v(xdut.s)=0 v(xdut.vi)=0 v(xdut.xreq.m)=0 v(xdut.xrf.m)=0

.control
* ngspice's default reltol: with the ground on the reference vntol bounds out, S and X, and
* reltol=1e-4 sent one ss_cold mismatch sample (22) to the transient op, while at 1e-3 the other
* samples tried read the same offset within 0.2 uV
option reltol=1e-3 abstol=1e-18 vntol=1e-9
op
let offset_mv = (v(out) - v(vref_dut)) * 1000
let drop_mv = (v(out) - v(xdut.s)) * 1000
let out_a = v(out)
let a1_in_mv = (v(xdut.vi_a1) - v(el)) * 1000
let a2_in_mv = (v(vref_dut) - v(xdut.s)) * 1000

* both amplifiers' inputs balanced, or the .op is no dc solution
if abs(a1_in_mv) > 20 or abs(a2_in_mv) > 20
  echo "offset: no dc solution, amplifier inputs $&a1_in_mv mV and $&a2_in_mv mV apart"
  quit
end
print offset_mv drop_mv

* design review R1
option gmin=1e-18
op
let gmin_shift_mv = (v(out) - op1.out_a) * 1000
let a1_in_mv = (v(xdut.vi_a1) - v(el)) * 1000
let a2_in_mv = (v(vref_dut) - v(xdut.s)) * 1000
if abs(a1_in_mv) > 20 or abs(a2_in_mv) > 20
  echo "offset: no dc solution at gmin 1e-18, amplifier inputs $&a1_in_mv mV and $&a2_in_mv mV apart"
  quit
end
print gmin_shift_mv

* out's shift per fA into S, then into X: the dc transimpedance from an .ac at 1 nHz, where C_I
* and C_f are open against R_eq and R_f (an .op with 1 fA injected moved out by ~0.35 V at ss_cold
* and fell back to its transient op)
option gmin=1e-17
op
let a1_in_mv = (v(xdut.vi_a1) - v(el)) * 1000
let a2_in_mv = (v(vref_dut) - v(xdut.s)) * 1000
if abs(a1_in_mv) > 20 or abs(a2_in_mv) > 20
  echo "offset: no dc solution before the .ac, amplifier inputs $&a1_in_mv mV and $&a2_in_mv mV apart"
  quit
end
alter iinj_s acmag=1
ac lin 1 1n 1n
let shift_s_mv_per_fa = real(v(out)) * 1e-12
print shift_s_mv_per_fa
alter iinj_s acmag=0
alter iinj_x acmag=1
ac lin 1 1n 1n
let shift_x_mv_per_fa = real(v(out)) * 1e-12
print shift_x_mv_per_fa
.endc
.end
