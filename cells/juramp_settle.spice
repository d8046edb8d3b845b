* juramp_settle
.subckt juramp_settle vdd vss park fs_r fs_c fs_m out x s vi vref vbp

* control inverters
* L = 0.5 um, not minimum: in power-down each holds a device off across the full supply, and
* 0.84/0.15 pfets leaked ~18 nA each at ff_hot
xmi1 park_b park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2 park_b park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3 fs_r_b fs_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4 fs_r_b fs_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi5 fs_c_b fs_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi6 fs_c_b fs_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* S1: R_fs and a T-switch, out to s
* 470 kohm of res_high_po sets R_fs C_I near 7 us; res and cap move together at the corners
xr1 out r1 vss sky130_fd_pr__res_high_po w=0.35 l=117
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=117
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=117
xr4 r3 rfs vss sky130_fd_pr__res_high_po w=0.35 l=117
* outer transmission gate
xms1n rfs fs_r m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1p rfs fs_r_b m1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* s-side device, well on m1; its charge lands on the 15 pF of C_I
xms1s m1 fs_r_b s m1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* middle node to vref while S1 is off, so every junction on s sits at zero bias
xms1c m1 fs_r_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S2: T-switch, out to x
xms2n out fs_c m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2p out fs_c_b m2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* x-side device, well on m2; its on resistance adds to the electrode's 5 kohm and isolates the
* 78.5 pF from the follower; twice the narrowest lvt pfet, so that a half-size dummy can exist
xms2s m2 fs_c_b x m2 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* half-size dummy on the complement takes back about half of the switch's channel charge
xms2d x fs_c x m2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2c m2 fs_c_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* P1, P2: park out and vi at vref
xmp1n out park vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1p out park_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2n vi park vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2p vi park_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S3: R_m across C_f, out to x
* one lvt PMOS 1/8 in weak inversion at the replica's V_SG, so R_m is U_T over the replica's
* current per finger, whatever the threshold; one device leaves no middle node for the gate's
* edge to kick; well on vref keeps the x-side junction at zero bias
xms3 out gm x vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy on x, turned on by fs_m's fall as S3 turns off, draws back the charge that S3's gate
* edge pushes into x; the smallest lvt device already takes back a little more than S3 gives
xms3d x fs_m x vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S3 gate drive
* the pass device carries no current; the pull-up holds S3 off at V_SG = vref - vdd
xms3g gm fs_m g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3u gm fs_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* R_m replica
* 88 fingers of S3's 1/8 device, diode-connected, source and well on vref; the finger count
* sets tau_m, and the common geometry keeps R_m tracking across corners
xmr3 g g vref vref sky130_fd_pr__pfet_01v8_lvt w=88 l=8 nf=88 ad=12.76 as=13.05 pd=113.5 ps=116.1
* replica current from the vbp line, turned round by an NMOS mirror; vbp parks at vdd in
* power-down, so the replica then draws nothing
xmr3p nd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmr3d nd nd nr vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3m g nd ns vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica switch
* on with S3's gate drive (fs_m 1, OFF to SOFT), so that in RECORD the replica draws nothing from
* vref. It cuts the mirror's output at its source and leaves the input running: a switch in the
* input path swung xmr3p's drain across the supply and kicked the shared vbp line when fs_m fell.
* the input's device, held on, keeps the copy 1:1
xmr3s ns fs_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3e nr vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isolated n-wells to the substrate, which BSIM4 leaves out
* S1's and S2's middle nodes, and S3 with its replica on vref; areas are drawing estimates
xdw1 vss m1 sky130_fd_pr__model__parasitic__diode_ps2nw area=7.5 perim=11
xdw2 vss m2 sky130_fd_pr__model__parasitic__diode_ps2nw area=12 perim=14
xdw3 vss vref sky130_fd_pr__model__parasitic__diode_ps2nw area=900 perim=130

* estimated wire loads
cw_m1 m1 vss 2f
cw_m2 m2 vss 2f
cw_rfs rfs vss 2f
cw_pb park_b vss 3f
cw_rb fs_r_b vss 3f
cw_cb fs_c_b vss 3f
cw_gm gm vss 2f
cw_g g vss 3f
cw_nd nd vss 2f
cw_ns ns vss 2f
.ends juramp_settle
