* juramp_channel: one recording channel, the top that the benches include

.subckt juramp_channel vdd vss vref ibias el out en park fs_r fs_c fs_m hp_on

* bias and amplifiers
xbias vdd vss ibias en vbp vcn enb juramp_bias
* A1: + input vi_a1 (the servo's output), - input el (X)
xa1 vdd vss vi_a1 el a1o vbp vcn en juramp_ota
* A2: + input vref, - input s (summing node), output a2o
xa2 vdd vss vref s a2o vbp enb juramp_opamp
* C_f = 0.70 pF: one cap_mim_m3_1 18.55 x 18.55 um (2 fF/um^2 on w+0.15 by l+0.15);
* gain C_el/C_f = 78.5/0.70 = 112 (41 dB). Top plate (c0) on x, bottom plate on out.
xcf el out sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55
* R_f: sets x's DC level; a second instance of the pseudo-resistor, its small side on x
xrf el out vss juramp_pseudores
* R_eq: the servo's resistance, from out into the summing node s, its small side on s
xreq s req vss juramp_pseudores
* C_I = 15.0 pF: 9 units of cap_mim_m3_1 28.7 x 28.7 um (1.665 pF each), repeated, not m=;
* f_low = (1 + C_el/C_f)/(2 pi R_eq C_I). Top plates on s, bottom plates on the driven vi.
xci1 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci2 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci3 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci4 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci5 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci6 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci7 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci8 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xci9 s vi sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xsettle vdd vss park fs_r fs_c fs_m out el s vi vref vbp juramp_settle
* R_hp: the spike mode's element in R_eq's place while hp_on is high; R_eq reaches out through it
xhp vdd vss vbp enb hp_on out s vref req juramp_hp
* stability probes (Tian's method): vprobe_L's '+' terminal on the driving side, iprobe_L injects
* into that same node
vprobe_a1 a1o out dc 0
iprobe_a1 0 a1o dc 0
vprobe_a2 a2o vi dc 0
iprobe_a2 0 a2o dc 0
vprobe_vi vi vi_a1 dc 0
iprobe_vi 0 vi dc 0
* estimated wire loads of the top-level routing
cw_out out vss 20f
cw_el el vss 15f
cw_s s vss 10f
cw_vi vi vss 10f
cw_a1o a1o vss 5f
cw_a2o a2o vss 5f
.ends juramp_channel
