* The wake-up sequencer (rtl/juramp_seq.sv) in ngspice's d_cosim, through Verilator
* (make -C rtl cosim builds the library). Included by the decks that wake the channel.
* Each deck sets .param t_pd (pd's fall) and defines vpd and vhp (the mode pin, from node hp_s);
* the clock runs at 1 MHz with 5 ns edges, and clk, rst_n, pd and hp reach the logic through
* 1 kohm. fs_count = 80: at ss_cold 64 cycles left out 1.7 mV low after the wake-up, 80 cycles
* 0.3 mV (doc/design-notes.md).
* Vector order: the first node of each d_cosim vector is its most significant bit:
*   i = {clk, rst_n, pd, hp, fs_count[7:0]}, o = {en, park, fs_r, fs_c, fs_m, hp_on, ready}
.model seq d_cosim simulation="$ROOT/build/seq/juramp_seq_cosim.so"
vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 1u 0 1.005u {vdd})
rrst rst_s rst_n 1k
rhp hp_s hp 1k
vhi fs_hi 0 {vdd}
vlo fs_lo 0 0
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
aseq_in [clk rst_n pd hp] [clk_d rst_d pd_d hp_d] seq_in
aseq_fs [fs_lo fs_hi fs_lo fs_hi fs_lo fs_lo fs_lo fs_lo] [fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0] seq_in
aseq [clk_d rst_d pd_d hp_d fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0] [en_q park_q fsr_q fsc_q fsm_q hpon_q rdy_q] seq
* the logic's outputs: 5 ns edges, each through the 1 kohm of its output driver
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)
aseq_out [en_q park_q fsr_q fsc_q fsm_q hpon_q rdy_q] [en_o park_o fs_r_o fs_c_o fs_m_o hp_on_o ready] seq_out
ren en_o en 1k
rpark park_o park 1k
rfsr fs_r_o fs_r 1k
rfsc fs_c_o fs_c 1k
rfsm fs_m_o fs_m 1k
rhpon hp_on_o hp_on 1k
cready ready 0 10f
