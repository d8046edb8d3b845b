* hp: the spike mode's element alone, out swept 0.3 V to either side of vref, s held at vref
* hp_r_gohm is the element's resistance at rest (the slope over +-5 mV) and hp_linearity_pct the
* largest departure of its current from V / R_hp over the sweep
.include ../cells/juramp_hp.spice
.include ../cells/juramp_bias.spice
vsup vdd 0 {vdd}
vref vref 0 {vdd/2}
iref ibias 0 0.5u
ven en_d 0 {vdd}
ren en_d en 1k
xbias vdd 0 ibias en vbp vcn enb juramp_bias
vhp hp_d 0 {vdd}
rhp hp_d hp_on 1k
* out driven through 10 kohm, s held at vref through the meter
vo out_d vref dc 0
ro out_d out 10k
vms sh s dc 0
vsh sh 0 {vdd/2}
xdut vdd 0 vbp enb hp_on out s vref req juramp_hp
.control
op
let vb = v(xdut.gr) - v(vref)
print vb

dc vo -0.3 0.3 5m
let ie = -i(vms)
let vv = v(out) - v(s)
let vo = v(out_d) - v(vref)
meas dc ip find ie when vo=5m
meas dc im find ie when vo=-5m
meas dc vp find vv when vo=5m
meas dc vm find vv when vo=-5m
let r_hp = (vp - vm) / (ip - im)
let hp_r_gohm = r_hp / 1e9
print hp_r_gohm
let dev = abs(ie * r_hp / vv - 1) * 100
let sel = dev * (abs(vv) gt 0.02)
let hp_linearity_pct = vecmax(sel)
print hp_linearity_pct
set wr_singlescale
set wr_vecnames
wrdata hp.dat vv ie
.endc
.end
