* juramp_bias: bias distribution from the bench reference current, with power-down.
*
* ibias  reference input: the chip's reference sinks 0.5 uA from this pin; it is supplied through
*        this cell's own diode from vdd, so it counts in the channel's supply current
* en     1 = enabled (from the sequencer), 0 = power-down
* vbp    PMOS current-source gate line: a unit is a standard pfet_01v8 W/L = 4/4 at 0.5 uA
* vcn    NMOS gate line (~1.1 V): a 0.25 uA sink is three 0.6/19 nfets in series on it
* enb    en inverted, for the clamps in the op-amp
*
* 0.75 uA in all: 0.5 uA reference, 0.25 uA for vcn. No self-biased part.
* Power-down (design review R3): the series switch MS opens the diode, MCL clamps ibias to vss so
* that the reference sink's current returns through vss and never through a junction from vdd;
* vbp parks at vdd, vcn at vss; no static path remains.
.subckt juramp_bias vdd vss ibias en vbp vcn enb
* en inverter: L = 0.5 um against off-state leakage in power-down (ff_hot); it switches only at
* wake-up and power-down
xmi1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reference diode: standard pfet W/L = 4/4 at 0.5 uA (|V_GS| ~1.12 V tt, moderate inversion);
* the unit that every current source copies; long L for matching and output resistance
xmra mr1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb vbp vbp mr1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrc mr2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrd vbp vbp mr2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series switch: NMOS, since vbp sits at ~0.7 V where a PMOS would not turn on; V_GS ~1.1 V on;
* L = 0.5 um: off in power-down with the full supply across it (vbp parked at vdd, ibias clamped)
xms vbp en ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ibias clamp to vss in power-down (R3): 0.5 uA through ~3 kohm keeps the pin a few mV below vss
xmcl ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbp park at vdd in power-down
xmpu vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nmos cascode line
* half a unit into a long diode; the cell's strong inversion sets vcn one cascode V_GS plus the mirror's headroom above vss
xmpcn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncn vcn vcn ncn vss sky130_fd_pr__nfet_01v8 w=0.6 l=19 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmncn2 ncn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=19 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmcnd vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads (the lines run to both amplifiers)
cw_vbp vbp vss 20f
cw_vcn vcn vss 10f
cw_enb enb vss 10f
cw_ibias ibias vss 5f
.ends juramp_bias
