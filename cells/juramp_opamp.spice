.subckt juramp_opamp vdd vss inp inn out vbp enb

* tail
* nine units of the bias line, 4.5 uA: the pair's thermal noise then keeps A2 near 35 % of the
* channel's noise power
xt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* lvt, deep weak inversion; 1800 um^2 each for 1/f and matching; wells on the tail
xm1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=3 nf=20 ad=87 as=95.7 pd=605.8 ps=666.38
xm2 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=3 nf=20 ad=87 as=95.7 pd=605.8 ps=666.38

* offset balance
* five units lift m1's drain to about x1's level, which the mirror's degeneration and body effect
* raise above x2; one poly strip kind with rs, so it tracks
xrb1 d1  rb1 vss sky130_fd_pr__res_high_po w=0.5 l=48
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.5 l=48
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.5 l=48
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.5 l=48
xrb5 rb4 x2  vss sky130_fd_pr__res_high_po w=0.5 l=48

* mirror load
* weak inversion, degenerated below; a plain long-l mirror costs too much 1/f in this kit
xm3a x1 x1 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b x1 x1 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3c x1 x1 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4a x2 x1 s4 vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4b x2 x1 s4 vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4c x2 x1 s4 vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror degeneration
* four units a side: their drop at 4.5 uA leaves the pair 0.27 V of drain-source voltage
xrs3a s3   rs3a vss sky130_fd_pr__res_high_po w=0.5 l=48
xrs3b rs3a rs3b vss sky130_fd_pr__res_high_po w=0.5 l=48
xrs3c rs3b rs3c vss sky130_fd_pr__res_high_po w=0.5 l=48
xrs3d rs3c vss  vss sky130_fd_pr__res_high_po w=0.5 l=48
xrs4a s4   rs4a vss sky130_fd_pr__res_high_po w=0.5 l=48
xrs4b rs4a rs4b vss sky130_fd_pr__res_high_po w=0.5 l=48
xrs4c rs4b rs4c vss sky130_fd_pr__res_high_po w=0.5 l=48
xrs4d rs4c vss  vss sky130_fd_pr__res_high_po w=0.5 l=48

* second stage
* one mirror unit, so at the mirror's current density; one bias unit as its load
xm6 out x2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation
* nulling resistor of four units; cc of nine 40 x 40 um units, set by pm_opamp at ff_hot with the
* main amplifier's pair as the load. The bottom plate goes on out, the driven side.
xrz1 x2  rz1 vss sky130_fd_pr__res_high_po w=0.5 l=48
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po w=0.5 l=48
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po w=0.5 l=48
xrz4 rz3 nz  vss sky130_fd_pr__res_high_po w=0.5 l=48
xcc1 nz out sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc2 nz out sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc3 nz out sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc4 nz out sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc5 nz out sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc6 nz out sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc7 nz out sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc8 nz out sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc9 nz out sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* power-down clamp
* enb high holds the second-stage gate at vss, so m6 can't discharge the held output through
* the charge left on cc
xcl x2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cw_tail tail vss 10f
cw_d1 d1 vss 5f
cw_x1 x1 vss 5f
cw_x2 x2 vss 5f
cw_s3 s3 vss 3f
cw_s4 s4 vss 3f
cw_nz nz vss 5f
cw_out out vss 10f
cw_inn inn vss 5f
cw_inp inp vss 5f

.ends juramp_opamp
