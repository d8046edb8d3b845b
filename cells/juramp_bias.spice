.subckt juramp_bias vdd vss ibias en vbp vcn enb

* en inverter
* l = 0.5 against off-state leakage in power-down; it switches only at wake-up and power-down
xmi1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference diode
* four 4/4 units, two in series twice: the W/L of one unit, so every 4/4 copy carries the 0.5 uA,
* with four times the area against the line's 1/f noise
xmra mr1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb vbp vbp mr1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrc mr2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrd vbp vbp mr2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down
* nmos series switch, since vbp sits too low for a pmos to turn on; l = 0.5 holds the full supply when off
xms vbp en ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ibias clamped to vss, so that the reference sink never draws through a junction from vdd
xmcl ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpu vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcnd vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos cascode line
* half a unit into a long diode; its strong inversion puts vcn one cascode V_GS plus the mirror's
* headroom above vss. w = 0.6, since the kit's 0.42 um long bin fails the ss corner's parameter check
xmpcn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncn vcn vcn ncn vss sky130_fd_pr__nfet_01v8 w=0.6 l=19 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmncn2 ncn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=19 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* estimated wire loads
cw_vbp vbp vss 20f
cw_vcn vcn vss 10f
cw_enb enb vss 10f
cw_ibias ibias vss 5f
cw_mr1 mr1 vss 1f
cw_mr2 mr2 vss 1f
cw_ncn ncn vss 1f
.ends juramp_bias
