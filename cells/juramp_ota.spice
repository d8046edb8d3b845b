.subckt juramp_ota vdd vss inp inn out vbp vcn en

* tail
* ten units of the bias cell's 4/4 pfet
xm0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8

* input pair
* weak inversion, 960 um^2 each for 1/f; wells on tail, away from vdd
xm1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=1.5 nf=32 ad=185.6 as=185.6 pd=658.56 ps=658.56
xm2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=1.5 nf=32 ad=185.6 as=185.6 pd=658.56 ps=658.56
* pair dummies
* one finger at each end of both rows of the common centroid, drain and source on the tail; the
* gates take one input at each end, so that both inputs carry the same extra load
xmd1 tail inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1.5 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16
xmd2 tail inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1.5 nf=2 ad=11.6 as=11.6 pd=41.16 ps=41.16

* nmos mirror, inp side: sinks from out
* weak inversion, degenerated below; 40/5 trades 1/f against the follower's phase margin
xm3 d1 d1 s3 vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
xm5 n5 d1 s5 vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
xm7 out vcn n5 vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32

* nmos mirror, inn side: feeds the pmos mirror
xm4 d2 d2 s4 vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
xm6 n6 d2 s6 vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
xm11 vcp vcn n6 vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32

* pmos mirror: sources into out
* both sides cascoded, so that the mirrors copy at equal drain voltages
xm8 n8 dp s8 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32
xm9 n9 dp s9 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32
* cascode wells on their own sources: no body effect in the 0.55 V left at 1.7 V
xm12 dp vcp n8 n8 sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32
xm10 out vcp n9 n9 sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32

* pmos cascode bias
* the mirror's own current across one unit sets the cascode gates below the mirror gates
xrc dp vcp vss sky130_fd_pr__res_high_po w=0.5 l=48

* power-down
* dp pulled to vdd while en is low, so that the idle mirror has a defined state; l = 0.5 against leakage
xmpd dp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* degeneration
* one res_high_po strip size everywhere. five units under each nmos copy against three under
* its diode, so the copies carry 0.64 of the diode current: the lower transconductance keeps the
* settle follower's crossover clear of the servo's phase loss at the low poly corner. three units
* above each pmos, which the lower mirror current leaves room for
xr3a s3 r3a vss sky130_fd_pr__res_high_po w=0.5 l=48
xr3b r3a r3b vss sky130_fd_pr__res_high_po w=0.5 l=48
xr3c r3b vss vss sky130_fd_pr__res_high_po w=0.5 l=48
xr5a s5 r5a vss sky130_fd_pr__res_high_po w=0.5 l=48
xr5b r5a r5b vss sky130_fd_pr__res_high_po w=0.5 l=48
xr5c r5b r5c vss sky130_fd_pr__res_high_po w=0.5 l=48
xr5d r5c r5d vss sky130_fd_pr__res_high_po w=0.5 l=48
xr5e r5d vss vss sky130_fd_pr__res_high_po w=0.5 l=48
xr4a s4 r4a vss sky130_fd_pr__res_high_po w=0.5 l=48
xr4b r4a r4b vss sky130_fd_pr__res_high_po w=0.5 l=48
xr4c r4b vss vss sky130_fd_pr__res_high_po w=0.5 l=48
xr6a s6 r6a vss sky130_fd_pr__res_high_po w=0.5 l=48
xr6b r6a r6b vss sky130_fd_pr__res_high_po w=0.5 l=48
xr6c r6b r6c vss sky130_fd_pr__res_high_po w=0.5 l=48
xr6d r6c r6d vss sky130_fd_pr__res_high_po w=0.5 l=48
xr6e r6d vss vss sky130_fd_pr__res_high_po w=0.5 l=48
xr8a vdd r8a vss sky130_fd_pr__res_high_po w=0.5 l=48
xr8b r8a r8b vss sky130_fd_pr__res_high_po w=0.5 l=48
xr8c r8b s8 vss sky130_fd_pr__res_high_po w=0.5 l=48
xr9a vdd r9a vss sky130_fd_pr__res_high_po w=0.5 l=48
xr9b r9a r9b vss sky130_fd_pr__res_high_po w=0.5 l=48
xr9c r9b s9 vss sky130_fd_pr__res_high_po w=0.5 l=48

.ends juramp_ota
