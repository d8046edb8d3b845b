* ota: phase margin of the main amplifier as the unity follower of the settle phase, by Tian's method
* out drives the 2 pF sampling capacitor and, through the settle network in its SETTLE state (S1, S2
* and S3 closed), the electrode node x with C_f and the electrode (5 kohm, 78.5 pF to the tissue at
* vref), and the summing node through R_fs; inn is x, as in the channel. inp is held at vref.
.include ../cells/juramp_bias.spice
.include ../cells/juramp_settle.spice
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
* settle network in SETTLE: park 0, fs_r 1, fs_c 1, fs_m 1; C_I (the channel's nine MIM units) on
* the summing node, and the integrator's output (vi) at vref through its own output resistance
vpark park 0 0
vfsr fs_r 0 {vdd}
vfsc fs_c 0 {vdd}
vfsm fs_m 0 {vdd}
xsettle vdd 0 park fs_r fs_c fs_m out x s vi vref vbp juramp_settle
xci1 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci2 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci3 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci4 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci5 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci6 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci7 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci8 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci9 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
rvi vi vref 10k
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
