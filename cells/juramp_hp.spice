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
* its current, which sets how fast and how quietly it follows, then spans 31 pA (ss_cold) to
* 1.8 nA (ff_hot), where an nmos follower spanned 6 pA to 2.3 nA
.subckt juramp_hp_section a b vdd vss line
* pair: short, so that the gate capacitance that the bias line's noise drives stays small
xma a g m m sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb b g m m sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* follower: small, because its gate and well charge reach the chain whenever v_b moves. at 4/8 a
* wake moved out by about 1 mV for each mV that the line moved in power-down. l = 6.5 between
* two kinds of rectification of a large fast swing: at l = 4 it rose at tt and ff_hot, and at
* l = 7 or more at ss_cold
xmf vss m g g sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* its source: long, for matching between sections and to the replica
xms g line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pair's p-well in the deep n-well, the follower's n-well
dp m vdd pwell_diode area=6 pj=10
xdw vss g sky130_fd_pr__model__parasitic__diode_ps2nw area=5 perim=9
cw_m m vss 1f
cw_g g vss 1f
.ends juramp_hp_section

* power-down sink for the line
* a pmos self-cascode whose middle node tap is set by a pair at a density ratio of 8, closed by a
* 1:1:1 nmos mirror, so its current follows the pmos specific current and not a threshold. that
* moves by 1.12x from ss_cold to ff_hot against 1.48x for nmos. the core runs always, so
* power-down entry and exit never restart it; only the output copy's drain is switched
.subckt juramp_hp_pdref vdd vss enb out

* mirror, two 1/20 units in series a branch
* long, for matching at the nanoamperes where it runs in weak inversion
xmn_mirror1 mirror mirror mirror_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_mirror2 mirror_s1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_scm1 scm_gate mirror scm_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_scm2 scm_s1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_ptat1 ptat mirror ptat_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_ptat2 ptat_s1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair, two units in series against four in parallel
* in moderate inversion, whose small slope of tap with temperature offsets the self-cascode's.
* no w = 1 pfet here: its long bins fail the ss models' parameter check
xmp_narrow1 ptat ptat narrow_s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_narrow2 narrow_s1 ptat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_wide1 mirror ptat tap vdd sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_wide2 mirror ptat tap vdd sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_wide3 mirror ptat tap vdd sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_wide4 mirror ptat tap vdd sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* self-cascode, six 0.45/18.4 units a side
* l = 18.4 sets ff_hot at 1.79 nA, the i_ref stack's current; 0.1 um of l moves it by 0.7 %.
* the top stack is saturated, the bottom one in triode
xmp_top1 scm_gate scm_gate top_s1 vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_top2 top_s1 scm_gate top_s2 vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_top3 top_s2 scm_gate top_s3 vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_top4 top_s3 scm_gate top_s4 vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_top5 top_s4 scm_gate top_s5 vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_top6 top_s5 scm_gate tap vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_bottom1 tap scm_gate bottom_s1 vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_bottom2 bottom_s1 scm_gate bottom_s2 vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_bottom3 bottom_s2 scm_gate bottom_s3 vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_bottom4 bottom_s3 scm_gate bottom_s4 vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_bottom5 bottom_s4 scm_gate bottom_s5 vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmp_bottom6 bottom_s5 scm_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=18.4 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* output, a fourth copy of the mirror
xmn_out1 sink mirror out_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_out2 out_s1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down switch
* lvt, so that the copy stays saturated with out at 1.35 V. while on, a small pmos holds the copy's
* drain at vdd, so the copy runs in both states; it only holds a node, and leaving the drain at
* vss instead took charge from the line at each entry
xmn_on out enb sink vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_dump sink enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up
* sense is pulled up only by an off pmos's leakage and a gate to vdd, so any running copy holds it
* low; while the core is dead it pulls both gate lines low. the self-cascode has a dead state of
* its own, with tap collapsed, hence the second kick
xmn_sense sense mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_leak sense vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_hold vdd sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_kick_ptat ptat sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_kick_scm scm_gate sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cw_mirror mirror vss 2f
cw_ptat ptat vss 1f
cw_scm scm_gate vss 2f
cw_tap tap vss 1f
cw_sink sink vss 1f
cw_sense sense vss 1f
.ends juramp_hp_pdref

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
* follower copy, eight units of the sections' own against its noise
xrf1 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrf2 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrf3 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrf4 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrf5 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrf6 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrf7 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrf8 vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrs1 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs4 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs5 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs6 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs7 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs8 gr line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr vss gr sky130_fd_pr__model__parasitic__diode_ps2nw area=40 perim=72
* the replica's current through a diode, copied into the line, which the i_ref stack pulls down:
* the line integrates their difference, the loop's one slow node. 2/8, since their mismatch is an
* error in i_ref and so in R_hp
xrd rd rd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xre line rd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* i_ref
* ten bias-line units in series carry 1/10 of its 0.5 uA; seven units to four in series divide that
* by 28, 1.8 nA. units of one size keep the ratios exact in weak inversion at every corner.
* it runs in both modes, so the spike mode's bias is in place whenever the t-switch closes, and it
* stops in power-down with vbp at vdd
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

* power-down sink
* in power-down it takes the i_ref stack's place on the line at about the same current, so the loop
* stays closed and the line, v_b and the followers stay where they recorded. a held line drooped
* with leakage, and its followers then drew microamperes
xpd vdd vss enb line juramp_hp_pdref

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
cw_line line vss 10f
cw_id id vss 1f
cw_hb hp_on_b vss 3f
cw_req req vss 2f
.ends juramp_hp
