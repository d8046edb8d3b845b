* juramp_seq wake-up sequence through ngspice d_cosim (Verilator model).
* Run from the repository root after `make -C rtl cosim`:
*   ngspice -b tests/cases/seq_cosim_smoke.sp
* The channel wakes, hp rises while it records, so it goes back to SETTLE
* one switch a cycle, takes spike mode there and records again; pd then
* powers it down and hp_on holds the mode.
* Prints the edge times in us and seq_smoke_failures = N (0 is a pass).
* A missing or unloadable model leaves the outputs at 0: edges are then
* not found and count as failures.

* The path is relative to the working directory (dlopen with a '/').
.model seq d_cosim simulation="build/seq/juramp_seq_cosim.so"

* Analog stimuli with real edges, each through a 1 kohm source resistance.
* clk: 1 MHz, rising edges at 0.5 us + n us.
vclk   clk_s 0 pulse(0 1.8 0.5u 5n 5n 495n 1u)
rclk   clk_s clk 1k
* rst_n released at 1 us.
vrst   rst_s 0 pwl(0 0 1u 0 1.005u 1.8)
rrst   rst_s rst_n 1k
* pd falls at 5 us, rises again at 300 us.
vpd    pd_s 0 pwl(0 1.8 5u 1.8 5.005u 0 300u 0 300.005u 1.8)
rpd    pd_s pd 1k
* hp rises at 150.2 us, in RECORD and between two clock edges.
vhp    hp_s 0 pwl(0 0 150.2u 0 150.205u 1.8)
rhp    hp_s hp 1k
* fs_count = 60 = 8'b0011_1100 as static levels.
vhi    hi 0 1.8
vlo    lo 0 0

.model a2d adc_bridge(in_low=0.9 in_high=0.9)
ain    [clk rst_n pd hp] [clk_d rst_d pd_d hp_d] a2d
afs    [lo lo hi hi hi hi lo lo] [fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0] a2d

* First node of each d_cosim vector is its MSB:
*   i = {clk, rst_n, pd, hp, fs_count[7:0]}
*   o = {en, park, fs_r, fs_c, fs_m, hp_on, ready}
aseq   [clk_d rst_d pd_d hp_d fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0]
+      [en_d park_d fsr_d fsc_d fsm_d hpon_d rdy_d] seq

.model d2a dac_bridge(out_low=0 out_high=1.8 t_rise=5n t_fall=5n)
aout   [en_d park_d fsr_d fsc_d fsm_d hpon_d rdy_d] [en park fs_r fs_c fs_m hp_on ready] d2a

.control
tran 10n 330u

* Sentinels: a measurement that finds no edge keeps -1 and fails.
let t_pd_fall = -1
let t_pd_rise = -1
let t_en_rise = -1
let t_park_fall = -1
let t_fsr_fall = -1
let t_fsc_fall = -1
let t_fsm_fall = -1
let t_rdy_rise = -1
let t_en_fall = -1
let t_park_rise = -1
let t_fsr_rise = -1
let t_fsc_rise = -1
let t_fsm_rise = -1
let t_rdy_fall = -1
let t_hp_rise = -1
let t_rdy_drop = -1
let t_fsm_back = -1
let t_fsc_back = -1
let t_fsr_back = -1
let t_hpon_rise = -1
let t_fsr_rerun = -1
let t_fsc_rerun = -1
let t_fsm_rerun = -1
let t_rdy_rerun = -1
meas tran t_pd_fall   when v(pd)=0.9 fall=1
meas tran t_pd_rise   when v(pd)=0.9 rise=last
meas tran t_en_rise   when v(en)=0.9 rise=1
meas tran t_park_fall when v(park)=0.9 fall=1
meas tran t_fsr_fall  when v(fs_r)=0.9 fall=1
meas tran t_fsc_fall  when v(fs_c)=0.9 fall=1
meas tran t_fsm_fall  when v(fs_m)=0.9 fall=1
meas tran t_rdy_rise  when v(ready)=0.9 rise=1
meas tran t_en_fall   when v(en)=0.9 fall=last
meas tran t_park_rise when v(park)=0.9 rise=last
meas tran t_fsr_rise  when v(fs_r)=0.9 rise=last
meas tran t_fsc_rise  when v(fs_c)=0.9 rise=last
meas tran t_fsm_rise  when v(fs_m)=0.9 rise=last
meas tran t_rdy_fall  when v(ready)=0.9 fall=last
* the re-run after hp's change; fs_m, fs_c and fs_r first rise as the
* logic starts in OFF
meas tran t_hp_rise   when v(hp)=0.9 rise=1
meas tran t_rdy_drop  when v(ready)=0.9 fall=1
meas tran t_fsm_back  when v(fs_m)=0.9 rise=2
meas tran t_fsc_back  when v(fs_c)=0.9 rise=2
meas tran t_fsr_back  when v(fs_r)=0.9 rise=2
meas tran t_hpon_rise when v(hp_on)=0.9 rise=1
meas tran t_fsr_rerun when v(fs_r)=0.9 fall=2
meas tran t_fsc_rerun when v(fs_c)=0.9 fall=2
meas tran t_fsm_rerun when v(fs_m)=0.9 fall=2
meas tran t_rdy_rerun when v(ready)=0.9 rise=2

* OFF levels before the first clock edge (0.5 us: the asynchronous reset
* alone must hold them) and while pd is still high.
meas tran en_0u3   find v(en)    at=0.3u
meas tran park_0u3 find v(park)  at=0.3u
meas tran fsr_0u3  find v(fs_r)  at=0.3u
meas tran fsc_0u3  find v(fs_c)  at=0.3u
meas tran fsm_0u3  find v(fs_m)  at=0.3u
meas tran rdy_0u3  find v(ready) at=0.3u
meas tran en_4u    find v(en)    at=4u
meas tran park_4u  find v(park)  at=4u
meas tran fsr_4u   find v(fs_r)  at=4u
meas tran fsc_4u   find v(fs_c)  at=4u
meas tran fsm_4u   find v(fs_m)  at=4u
meas tran rdy_4u   find v(ready) at=4u
meas tran hpon_4u  find v(hp_on) at=4u
* wide mode before hp's change, spike mode held through power-down
meas tran hpon_150u find v(hp_on) at=150u
meas tran hpon_end  find v(hp_on) at=320u
meas tran en_end    find v(en)    at=320u

let us = 1e-6
let seq_pd_fall_us    = t_pd_fall / us
let seq_en_rise_us    = t_en_rise / us
let seq_park_fall_us  = t_park_fall / us
let seq_fsr_fall_us   = t_fsr_fall / us
let seq_fsc_fall_us   = t_fsc_fall / us
let seq_fsm_fall_us   = t_fsm_fall / us
let seq_ready_rise_us = t_rdy_rise / us
let seq_pd_rise_us    = t_pd_rise / us
let seq_en_fall_us    = t_en_fall / us
* Delays in clock cycles (1 us) and the power-down response in ns.
let seq_wake_cycles    = (t_en_rise - t_pd_fall) / us
let seq_bias_cycles    = (t_park_fall - t_en_rise) / us
let seq_settle_cycles  = (t_fsr_fall - t_park_fall) / us
let seq_release_cycles = (t_fsc_fall - t_fsr_fall) / us
let seq_soft_cycles    = (t_fsm_fall - t_fsc_fall) / us
let seq_ready_skew_ns  = (t_rdy_rise - t_fsm_fall) / 1n
let seq_pd_off_ns      = (t_en_fall - t_pd_rise) / 1n
* Worst lag of any output reaching its OFF level after pd rises.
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
* fs_r high with fs_c low must never show, nor fs_c high with fs_m low (0.9 V margin)
let seq_fsr_over_fsc_max = vecmax(v(fs_r) - v(fs_c))
let seq_fsc_over_fsm_max = vecmax(v(fs_c) - v(fs_m))

echo "seq_pd_fall_us = $&seq_pd_fall_us"
echo "seq_en_rise_us = $&seq_en_rise_us"
echo "seq_park_fall_us = $&seq_park_fall_us"
echo "seq_fsr_fall_us = $&seq_fsr_fall_us"
echo "seq_fsc_fall_us = $&seq_fsc_fall_us"
echo "seq_fsm_fall_us = $&seq_fsm_fall_us"
echo "seq_ready_rise_us = $&seq_ready_rise_us"
echo "seq_pd_rise_us = $&seq_pd_rise_us"
echo "seq_en_fall_us = $&seq_en_fall_us"
echo "seq_wake_cycles = $&seq_wake_cycles"
echo "seq_bias_cycles = $&seq_bias_cycles"
echo "seq_settle_cycles = $&seq_settle_cycles"
echo "seq_release_cycles = $&seq_release_cycles"
echo "seq_soft_cycles = $&seq_soft_cycles"
echo "seq_ready_skew_ns = $&seq_ready_skew_ns"
echo "seq_pd_off_ns = $&seq_pd_off_ns"
echo "seq_pd_off_all_ns = $&seq_pd_off_all_ns"
echo "seq_fsr_over_fsc_max = $&seq_fsr_over_fsc_max"
echo "seq_fsc_over_fsm_max = $&seq_fsc_over_fsm_max"
* the re-run in clock cycles: ready's fall after hp, the way back, the mode,
* then SETTLE from the mode's change, RELEASE and SOFT
let seq_hp_ready_cycles  = (t_rdy_drop - t_hp_rise) / us
let seq_back_fsm_cycles  = (t_fsm_back - t_rdy_drop) / us
let seq_back_fsc_cycles  = (t_fsc_back - t_fsm_back) / us
let seq_back_fsr_cycles  = (t_fsr_back - t_fsc_back) / us
let seq_back_hpon_cycles = (t_hpon_rise - t_fsr_back) / us
let seq_rerun_settle_cycles  = (t_fsr_rerun - t_hpon_rise) / us
let seq_rerun_release_cycles = (t_fsc_rerun - t_fsr_rerun) / us
let seq_rerun_soft_cycles    = (t_fsm_rerun - t_fsc_rerun) / us
let seq_rerun_ready_skew_ns  = (t_rdy_rerun - t_fsm_rerun) / 1n
let seq_rerun_ready_low_cycles = (t_rdy_rerun - t_rdy_drop) / us
echo "seq_hp_ready_cycles = $&seq_hp_ready_cycles"
echo "seq_back_fsm_cycles = $&seq_back_fsm_cycles"
echo "seq_back_fsc_cycles = $&seq_back_fsc_cycles"
echo "seq_back_fsr_cycles = $&seq_back_fsr_cycles"
echo "seq_back_hpon_cycles = $&seq_back_hpon_cycles"
echo "seq_rerun_settle_cycles = $&seq_rerun_settle_cycles"
echo "seq_rerun_release_cycles = $&seq_rerun_release_cycles"
echo "seq_rerun_soft_cycles = $&seq_rerun_soft_cycles"
echo "seq_rerun_ready_skew_ns = $&seq_rerun_ready_skew_ns"
echo "seq_rerun_ready_low_cycles = $&seq_rerun_ready_low_cycles"
echo "seq_hpon_150u = $&hpon_150u"
echo "seq_hpon_end = $&hpon_end"

let fails = 0
* Every edge must exist.
if t_pd_fall < 0 | t_pd_rise < 0 | t_en_rise < 0 | t_park_fall < 0
  let fails = fails + 1
end
if t_fsr_fall < 0 | t_fsc_fall < 0 | t_rdy_rise < 0 | t_en_fall < 0
  let fails = fails + 1
end
if t_park_rise < 0 | t_fsr_rise < 0 | t_fsc_rise < 0 | t_rdy_fall < 0
  let fails = fails + 1
end
if t_fsm_fall < 0 | t_fsm_rise < 0
  let fails = fails + 1
end
if t_hp_rise < 0 | t_rdy_drop < 0 | t_fsm_back < 0 | t_fsc_back < 0 | t_fsr_back < 0
  let fails = fails + 1
end
if t_hpon_rise < 0 | t_fsr_rerun < 0 | t_fsc_rerun < 0 | t_fsm_rerun < 0 | t_rdy_rerun < 0
  let fails = fails + 1
end
* OFF before the wake-up.
if en_0u3 > 0.1 | park_0u3 < 1.7 | fsr_0u3 < 1.7 | fsc_0u3 < 1.7 | fsm_0u3 < 1.7 | rdy_0u3 > 0.1
  let fails = fails + 1
end
if en_4u > 0.1 | park_4u < 1.7 | fsr_4u < 1.7 | fsc_4u < 1.7 | fsm_4u < 1.7 | rdy_4u > 0.1
  let fails = fails + 1
end
if hpon_4u > 0.1 | hpon_150u > 0.1 | hpon_end < 1.7 | en_end > 0.1
  let fails = fails + 1
end
* hp reaches ready's fall through the synchroniser in 2 to 3 cycles, the way
* back closes fs_m, fs_c and fs_r one a cycle, and hp_on follows a cycle later
if seq_hp_ready_cycles < 2 | seq_hp_ready_cycles > 3
  let fails = fails + 1
end
if abs(seq_back_fsm_cycles - 1) > 0.01 | abs(seq_back_fsc_cycles - 1) > 0.01
  let fails = fails + 1
end
if abs(seq_back_fsr_cycles - 1) > 0.01 | abs(seq_back_hpon_cycles - 1) > 0.01
  let fails = fails + 1
end
* the re-run: SETTLE fs_count = 60 from the mode's change, RELEASE 4, SOFT 56
if abs(seq_rerun_settle_cycles - 60) > 0.01 | abs(seq_rerun_release_cycles - 4) > 0.01
  let fails = fails + 1
end
if abs(seq_rerun_soft_cycles - 56) > 0.01 | abs(seq_rerun_ready_skew_ns) > 10
  let fails = fails + 1
end
if abs(seq_rerun_ready_low_cycles - 124) > 0.01
  let fails = fails + 1
end
* Synchroniser: 2 to 3 cycles from pd's fall to en.
if seq_wake_cycles < 2 | seq_wake_cycles > 3
  let fails = fails + 1
end
* BIAS 8, SETTLE fs_count = 60, RELEASE 4, SOFT 56 cycles (+-10 ns).
if abs(seq_bias_cycles - 8) > 0.01
  let fails = fails + 1
end
if abs(seq_settle_cycles - 60) > 0.01
  let fails = fails + 1
end
if abs(seq_release_cycles - 4) > 0.01
  let fails = fails + 1
end
if abs(seq_soft_cycles - 56) > 0.01
  let fails = fails + 1
end
if abs(seq_ready_skew_ns) > 10
  let fails = fails + 1
end
* Power-down: en and every other output OFF within 100 ns.
if seq_pd_off_ns < 0 | seq_pd_off_ns > 100
  let fails = fails + 1
end
if seq_pd_off_all_ns < 0 | seq_pd_off_all_ns > 100
  let fails = fails + 1
end
if seq_fsr_over_fsc_max > 0.9 | seq_fsc_over_fsm_max > 0.9
  let fails = fails + 1
end
echo "seq_smoke_failures = $&fails"
quit
.endc
.end
