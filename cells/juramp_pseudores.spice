* juramp_pseudores: two diode-connected standard-Vt PMOS back to back, a to b

.subckt juramp_pseudores a b vss

* element
* at V_GS = 0 the drain junctions conduct, not the channel, so the drains set the resistance.
* the drains are combs of 0.15 um p+ fingers at 0.42 um pitch, interleaved in one shared well on m
* a side: two 3.5 um fingers. a small a-side junction keeps the current that the well, charged to
* the peaks of b by a tone, returns into a
xm1 a a m m sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=1.17 as=0.12 pd=16.02 ps=1.42
* b side: four 6.55 um fingers. the well's leakage reaches the well through this junction, so its
* size sets b - a at rest
* its wider gate ties the well to part of b's swing, so that under a tone the a side's rectified
* current cancels the b side's. the cancellation rests on the well's area below
xm2 b b m m sky130_fd_pr__pfet_01v8 w=1.2 l=2 nf=1 ad=4.05 as=0.348 pd=55.0 ps=2.98

* shared well to substrate, 3.6 x 7.8 um
* bsim4 leaves the well diode out. the kit's pd2nw subcircuit returns its current in ~2 uA steps
* in ngspice, so the same junction is placed without its series resistance, as the kit's own
* ps2nw_noresistor
dw vss m well_diode area=28 pj=22.8
.model well_diode d level=3 tlevc=1 area=1e12
+ cj={sw_nw_pw_cj*1e-12} mj=0.4509 pb=0.5348 cjsw={5.822e-10*1e-6*sw_func_nw_pw_cj} mjsw=0.2433
+ php=0.5348 cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ js=4.21e-18 jsw=4.94e-18 n=1.0791 rs=0 ik={2.08e-9/1e-12} bv=16.848 ibv=0.00106
+ eg=1.17 xti=5.2 tref=30 gap1=0.000473 gap2=1110

* estimated wire loads
cw_m m vss 0.5f
.ends juramp_pseudores
