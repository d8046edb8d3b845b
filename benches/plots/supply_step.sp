* supply_step: out's response to a 50 mV supply step, recording state
* For the datasheet only. vdd falls by 50 mV in 1 us at 1 ms and comes back at 3 ms; vref keeps its
* own source, so the step reaches out only through the channel, as in the psrr bench.
.include ../../cells/juramp_channel.spice
vsup vdd 0 pwl(0 {vdd} 1m {vdd} 1.001m {vdd-0.05} 3m {vdd-0.05} 3.001m {vdd})
.include ../rig_chip.inc
.include ../ctl_record.inc
vsig tissue vref dc 0

.control
set wr_singlescale
set wr_vecnames
op
tran 1u 5m 0 1u
wrdata supply_step.dat v(vdd) v(out)
meas tran out_rest avg v(out) from=0.5m to=1m
meas tran out_low min v(out) from=1m to=3m
meas tran out_high max v(out) from=1m to=3m
meas tran out_late avg v(out) from=2.5m to=3m
meas tran out_back_high max v(out) from=3m to=5m
meas tran out_back_low min v(out) from=3m to=5m
let step_peak_mv = max(abs(out_low - out_rest), abs(out_high - out_rest)) * 1000
let step_shift_mv = (out_late - out_rest) * 1000
let return_peak_mv = max(abs(out_back_low - out_rest), abs(out_back_high - out_rest)) * 1000
print step_peak_mv step_shift_mv return_peak_mv
.endc
.end
