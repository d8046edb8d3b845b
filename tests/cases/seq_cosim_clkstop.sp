* juramp_seq power-down with the clock stopped, through ngspice d_cosim.
* Run from the repository root after `make -C rtl cosim`:
*   ngspice -b tests/cases/seq_cosim_clkstop.sp
* The channel wakes up and records; the clock stops (low) at 160 us; pd
* rises at 170 us and must force every output OFF with no clock edge; pd
* falls again at 185 us and, leaving OFF being synchronous, nothing may
* move. hp is held high, so the channel records in spike mode and hp_on
* holds it through the power-down. Prints seq_clkstop_failures = N (0 is
* a pass).

.model seq d_cosim simulation="build/seq/juramp_seq_cosim.so"

* clk: 1 MHz, rising edges at 0.5 us + n us, gated off at 159.8 us while
* low, then driven through 1 kohm like the other inputs.
vclkr  clk_r 0 pulse(0 1.8 0.5u 5n 5n 495n 1u)
bclk   clk_s 0 v = time < 159.8u ? v(clk_r) : 0
rclk   clk_s clk 1k
vrst   rst_s 0 pwl(0 0 1u 0 1.005u 1.8)
rrst   rst_s rst_n 1k
vpd    pd_s 0 pwl(0 1.8 5u 1.8 5.005u 0 170u 0 170.005u 1.8 185u 1.8 185.005u 0)
rpd    pd_s pd 1k
* fs_count = 60 = 8'b0011_1100.
vhi    hi 0 1.8
vlo    lo 0 0

.model a2d adc_bridge(in_low=0.9 in_high=0.9)
ain    [clk rst_n pd hi] [clk_d rst_d pd_d hp_d] a2d
afs    [lo lo hi hi hi hi lo lo] [fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0] a2d

* First node of each d_cosim vector is its MSB.
aseq   [clk_d rst_d pd_d hp_d fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0]
+      [en_d park_d fsr_d fsc_d fsm_d hpon_d rdy_d] seq

.model d2a dac_bridge(out_low=0 out_high=1.8 t_rise=5n t_fall=5n)
aout   [en_d park_d fsr_d fsc_d fsm_d hpon_d rdy_d] [en park fs_r fs_c fs_m hp_on ready] d2a

.control
tran 10n 200u

let t_clk_last = -1
let t_pd_rise = -1
let t_en_fall = -1
let t_park_rise = -1
let t_fsr_rise = -1
let t_fsc_rise = -1
let t_fsm_rise = -1
let t_rdy_fall = -1
meas tran t_clk_last  when v(clk)=0.9 rise=last
meas tran t_pd_rise   when v(pd)=0.9 rise=1
meas tran t_en_fall   when v(en)=0.9 fall=last
meas tran t_park_rise when v(park)=0.9 rise=last
meas tran t_fsr_rise  when v(fs_r)=0.9 rise=last
meas tran t_fsc_rise  when v(fs_c)=0.9 rise=last
meas tran t_fsm_rise  when v(fs_m)=0.9 rise=last
meas tran t_rdy_fall  when v(ready)=0.9 fall=last
* RECORD just before pd rises, OFF after the clock-less pd pulse.
meas tran en_169u    find v(en)    at=169u
meas tran rdy_169u   find v(ready) at=169u
meas tran hpon_169u  find v(hp_on) at=169u
meas tran en_end     find v(en)    at=199u
meas tran park_end   find v(park)  at=199u
meas tran fsr_end    find v(fs_r)  at=199u
meas tran fsc_end    find v(fs_c)  at=199u
meas tran fsm_end    find v(fs_m)  at=199u
meas tran rdy_end    find v(ready) at=199u
meas tran hpon_end   find v(hp_on) at=199u

let us = 1e-6
let seq_clk_last_rise_us = t_clk_last / us
let seq_pd_rise_us   = t_pd_rise / us
let seq_en_fall_us   = t_en_fall / us
let seq_park_rise_us = t_park_rise / us
let seq_fsr_rise_us  = t_fsr_rise / us
let seq_fsc_rise_us  = t_fsc_rise / us
let seq_fsm_rise_us  = t_fsm_rise / us
let seq_ready_fall_us = t_rdy_fall / us
let seq_pd_off_all_ns = t_en_fall
if t_park_rise > seq_pd_off_all_ns
  let seq_pd_off_all_ns = t_park_rise
end
if t_fsr_rise > seq_pd_off_all_ns
  let seq_pd_off_all_ns = t_fsr_rise
end
if t_fsc_rise > seq_pd_off_all_ns
  let seq_pd_off_all_ns = t_fsc_rise
end
if t_fsm_rise > seq_pd_off_all_ns
  let seq_pd_off_all_ns = t_fsm_rise
end
if t_rdy_fall > seq_pd_off_all_ns
  let seq_pd_off_all_ns = t_rdy_fall
end
let seq_pd_off_all_ns = (seq_pd_off_all_ns - t_pd_rise) / 1n
let seq_fsr_over_fsc_max = vecmax(v(fs_r) - v(fs_c))
let seq_fsc_over_fsm_max = vecmax(v(fs_c) - v(fs_m))

echo "seq_clk_last_rise_us = $&seq_clk_last_rise_us"
echo "seq_pd_rise_us = $&seq_pd_rise_us"
echo "seq_en_fall_us = $&seq_en_fall_us"
echo "seq_park_rise_us = $&seq_park_rise_us"
echo "seq_fsr_rise_us = $&seq_fsr_rise_us"
echo "seq_fsc_rise_us = $&seq_fsc_rise_us"
echo "seq_fsm_rise_us = $&seq_fsm_rise_us"
echo "seq_ready_fall_us = $&seq_ready_fall_us"
echo "seq_pd_off_all_ns = $&seq_pd_off_all_ns"
echo "seq_fsr_over_fsc_max = $&seq_fsr_over_fsc_max"
echo "seq_fsc_over_fsm_max = $&seq_fsc_over_fsm_max"

let fails = 0
if t_clk_last < 0 | t_pd_rise < 0 | t_en_fall < 0 | t_park_rise < 0
  let fails = fails + 1
end
if t_fsr_rise < 0 | t_fsc_rise < 0 | t_fsm_rise < 0 | t_rdy_fall < 0
  let fails = fails + 1
end
* The clock really stopped well before pd.
if t_clk_last > 160u
  let fails = fails + 1
end
* It was recording when pd came.
if en_169u < 1.7 | rdy_169u < 1.7 | hpon_169u < 1.7
  let fails = fails + 1
end
* Every output OFF within 100 ns of pd, without a clock edge.
if seq_pd_off_all_ns < 0 | seq_pd_off_all_ns > 100
  let fails = fails + 1
end
* Still OFF after pd fell again with no clock.
if en_end > 0.1 | park_end < 1.7 | fsr_end < 1.7 | fsc_end < 1.7 | fsm_end < 1.7 | rdy_end > 0.1
  let fails = fails + 1
end
* pd holds the mode
if hpon_end < 1.7
  let fails = fails + 1
end
if seq_fsr_over_fsc_max > 0.9 | seq_fsc_over_fsm_max > 0.9
  let fails = fails + 1
end
echo "seq_clkstop_failures = $&fails"
quit
.endc
.end
