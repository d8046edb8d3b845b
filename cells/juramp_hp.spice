* juramp_hp: the spike mode's element R_hp, out to the summing node s while hp_on is high

* p-well to deep n-well, the kit's pw2dn junction without its series resistance, which in ngspice
* stalls the operating point at these currents
.model pwell_diode d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357
+ php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 rs=0 ik={2.08e-9/1e-12} bv=16.38 ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110

* one section of the chain
* two lvt nmos back to back in one isolated p-well on their middle node m, both gates held v_b above
* m by a pmos follower, so each section conducts as i_f tanh(v / 2 U_T) whatever its level;
* sixteen sections keep each one within 19 mV at 0.3 V across the chain, where tanh is 5 % short
* at 0 C. the follower is a pmos so that its threshold moves with the pair's across the corners:
* its current, which sets how fast and how quietly it follows, then spans 46 pA (ss_cold) to
* 2.6 nA (ff_hot), where an nmos follower spanned 6 pA to 2.3 nA
.subckt juramp_hp_section a b vdd vss line
* pair: short, so that the gate capacitance that the bias line's noise drives stays small
xma a g m m sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb b g m m sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* follower: wide, so that at ss_cold it still slews with a 0.3 V swing at 1 kHz
xmf vss m g g sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its source: long, and its gate area holds the line through power-down
xms g line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pair's p-well in the deep n-well, the follower's n-well
dp m vdd pwell_diode area=6 pj=10
xdw vss g sky130_fd_pr__model__parasitic__diode_ps2nw area=6 perim=10
cw_m m vss 1f
cw_g g vss 1f
.ends juramp_hp_section

.subckt juramp_hp vdd vss vbp enb hp_on out s vref req

* hp_on inverter
xmi1 hp_on_b hp_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2 hp_on_b hp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* chain, out to c
x1 out n1 vdd vss line juramp_hp_section
x2 n1 n2 vdd vss line juramp_hp_section
x3 n2 n3 vdd vss line juramp_hp_section
x4 n3 n4 vdd vss line juramp_hp_section
x5 n4 n5 vdd vss line juramp_hp_section
x6 n5 n6 vdd vss line juramp_hp_section
x7 n6 n7 vdd vss line juramp_hp_section
x8 n7 n8 vdd vss line juramp_hp_section
x9 n8 n9 vdd vss line juramp_hp_section
x10 n9 n10 vdd vss line juramp_hp_section
x11 n10 n11 vdd vss line juramp_hp_section
x12 n11 n12 vdd vss line juramp_hp_section
x13 n12 n13 vdd vss line juramp_hp_section
x14 n13 n14 vdd vss line juramp_hp_section
x15 n14 n15 vdd vss line juramp_hp_section
x16 n15 c vdd vss line juramp_hp_section

* replica
* sixteen of the sections' nmos from vref, gated by a copy of their follower, must draw i_ref. when
* they draw more, the line rises, the followers' sources give less and v_b falls, so the sections
* conduct i_f = i_ref / 16 each and r_hp = 16 x 2 U_T / i_f tracks U_T / i_ref. sixteen devices,
* not four, so that the loop's own noise, which reaches every section's gate, is smaller against
* i_ref. their drain sits an lvt pmos v_sg below vdd, above vref at 1.7 V and 0 C, so they stay
* saturated
xr1 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr5 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr6 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr7 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr8 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr9 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr10 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr11 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr12 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr13 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr14 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr15 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr16 rd gr vref vref sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
dr vref vdd pwell_diode area=30 pj=30
* follower copy, four units against its noise
xrf1 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrf2 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrf3 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrf4 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs1 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs4 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr vss gr sky130_fd_pr__model__parasitic__diode_ps2nw area=30 perim=30
* the replica's current through a diode, copied into the line, which the i_ref stack pulls down:
* the line integrates their difference, the loop's one slow node
xrd rd rd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xre li rd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down opens the loop here, so the line holds its level on its sources' gates and the
* sections stay biased, as they must be when ready rises (a restart from a parked line took
* milliseconds). the followers then draw 2.6 nA each at ff_hot
xsw li enb line vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* i_ref
* ten bias-line units in series carry 1/10 of its 0.5 uA; seven units to four in series divide that
* by 28, 1.8 nA. units of one size keep the ratios exact in weak inversion at every corner.
* it runs in both modes, so the spike mode's bias is in place whenever the t-switch closes. vbp at
* vdd turns it off in power-down
xmp1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 p2 vbp p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 p3 vbp p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 p4 vbp p3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5 p5 vbp p4 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 p6 vbp p5 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp7 p7 vbp p6 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp8 p8 vbp p7 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp9 p9 vbp p8 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp10 id vbp p9 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1 id id vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 id id vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 id id vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 id id vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd5 id id vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd6 id id vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd7 id id vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1 line id c1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 c1 id c2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3 c2 id c3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4 c3 id vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lead across the chain
* each section's nodes carry several fF to the substrate, so the chain is an rc line whose current
* lags by about omega r_hp c_total / 6, which peaked the gain near 1 kHz and cut f_high to 6.8 kHz
* at ff_hot. 34 fF from out to n12 returns that lead below a few kHz; tapped three quarters down,
* the rest of the line filters it above, where a tap at c left a 1.2 dB shelf
xcc out n12 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* t-switch, c to s
* the s-side device's well on the middle node t, and t held at vref while off, so every junction
* on s sits at zero bias in wide mode
xmt1 c hp_on_b t vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2 t hp_on_b s t sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt3 t hp_on_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdt vss t sky130_fd_pr__model__parasitic__diode_ps2nw area=7.5 perim=11

* R_eq's switch, out to req
* the wide mode's pseudo-resistor leaves the servo in spike mode, where at ff_hot it is only five
* times R_hp and its rectification of a 100 Hz field potential would reach out. req, its out-side
* terminal, is then held at vref, where s sits, so it carries nothing; its junctions on s stay as
* they are
xmqn out hp_on_b req vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqp out hp_on req vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqc req hp_on vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* deep n-well of the sections' p-wells to the substrate
xdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80

* estimated wire loads
* each chain node is a short wire between two sections' p-wells
cw_n1 n1 vss 0.5f
cw_n2 n2 vss 0.5f
cw_n3 n3 vss 0.5f
cw_n4 n4 vss 0.5f
cw_n5 n5 vss 0.5f
cw_n6 n6 vss 0.5f
cw_n7 n7 vss 0.5f
cw_n8 n8 vss 0.5f
cw_n9 n9 vss 0.5f
cw_n10 n10 vss 0.5f
cw_n11 n11 vss 0.5f
cw_n12 n12 vss 0.5f
cw_n13 n13 vss 0.5f
cw_n14 n14 vss 0.5f
cw_n15 n15 vss 0.5f
cw_c c vss 2f
cw_t t vss 2f
cw_gr gr vss 3f
cw_rd rd vss 2f
cw_li li vss 1f
cw_line line vss 10f
cw_id id vss 1f
cw_hb hp_on_b vss 3f
cw_req req vss 2f
.ends juramp_hp
