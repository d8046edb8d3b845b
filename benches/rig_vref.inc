* bench rig as in rig.inc, recording state, with the simulator's ground moved to the reference
* source; the substrate is node sub
* out, S, X and the pseudo-resistors' wells then sit within millivolts of 0 V, where ngspice's
* vntol and not its reltol bounds the error: at ss_cold they carry attoamperes, and with the
* ground on vss the .op stopped within ~1 mV of the answer or fell back to its transient op
vsupp vdd 0 {vdd/2}
vsupn 0 sub {vdd/2}
rref 0 vref 1k
cref vref sub 100p
vmref vref vref_dut 0
rspread tissue el_i 5k
cel el_i el 78.5p
cload out sub 2p
iref ibias sub 0.5u
xdut vdd sub vref_dut ibias el out en park fs_r fs_c fs_m hp_on juramp_channel
* control pins at the sequencer's RECORD levels through 1 kohm, as ctl_record.inc, from vss; the deck
* sets .param hp, the mode (0 wide, 1 spike)
ven en_d sub {vdd}
ren en_d en 1k
vpark park_d sub 0
rpark park_d park 1k
vfsr fs_r_d sub 0
rfsr fs_r_d fs_r 1k
vfsc fs_c_d sub 0
rfsc fs_c_d fs_c 1k
vfsm fs_m_d sub 0
rfsm fs_m_d fs_m 1k
vhpo hp_on_d sub {vdd*hp}
rhpo hp_on_d hp_on 1k

