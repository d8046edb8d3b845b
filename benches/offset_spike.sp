* offset_spike: output DC level against the integrator reference in spike mode, and out's shift per
* fA injected into S (the kit's MOS models have no gate leakage, so this is what an integrator
* input may leak)
.include ../cells/juramp_channel.spice
.param hp=1
.include rig_vref.inc
vsig tissue vref dc 0
iinj_s 0 xdut.s dc 0 ac 0
.control
option reltol=1e-3 abstol=1e-18 vntol=1e-9
op
let spike_offset_mv = (v(out) - v(vref_dut)) * 1000
let a1_in_mv = (v(xdut.vi_a1) - v(el)) * 1000
let a2_in_mv = (v(vref_dut) - v(xdut.s)) * 1000
if abs(a1_in_mv) > 20 or abs(a2_in_mv) > 20
  echo "offset_spike: no dc solution, amplifier inputs $&a1_in_mv mV and $&a2_in_mv mV apart"
  quit
end
print spike_offset_mv

* dc transimpedance from s to out, from an .ac at 1 nHz where C_I is open against R_hp
alter iinj_s acmag=1
ac lin 1 1n 1n
let spike_leak_mv_per_fa = abs(real(v(out))) * 1e-12
print spike_leak_mv_per_fa
.endc
.end
