* ota: phase margin of the main amplifier as the unity follower of the settle phase, by Tian's method
* out drives the 2 pF sampling capacitor and, through S2's on resistance, the electrode node x with C_f and the
* electrode (5 kohm, 78.5 pF to the tissue at vref); inn is x, as in the channel. inp is held at vref.
.include ../cells/juramp_bias.spice
vsup vdd 0 {vdd}
vrefsrc vref_s 0 {vdd/2}
rref vref_s vref 1k
cref vref 0 100p
ven en_d 0 {vdd}
ren en_d en 1k
iref ibias 0 0.5u
xbias vdd 0 ibias en vbp vcn enb juramp_bias
rinp vref inp 1k
xa1 vdd 0 inp x a1o vbp vcn en juramp_ota
vprobe a1o out dc 0
iprobe 0 a1o dc 0
cload out 0 2p
* S2 closed: its on resistance at ss_cold, the highest of the three corners
rs2 out x 97k
xcf x out sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
rspread x el_i 5k
cel el_i vref 78.5p

.control
op
alter @vprobe[acmag] = 1
ac dec 40 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
let v1 = ac1.v(a1o)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(a1o)
let i2 = ac2.i(vprobe)
let d = 2*(i1*v2 - v1*i2) + v1 + i2
let t = d/(1-d)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_hz when tdb=0 cross=last
meas ac ph_fc find tph at=fc_hz
let pm_deg = ph_fc + 180
echo "pm_deg = $&pm_deg"
echo "fc_hz = $&fc_hz"
.endc
.end
