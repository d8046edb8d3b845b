* lfp: a large local field potential, 2.5 mV at 100 Hz, recording state
* For the datasheet only. The tone swings out by about 0.28 V. out's mean over whole periods,
* against its rest level (lfp_shift_mv) and between two windows (lfp_walk_mv), shows how far the
* pseudo-resistors rectify at this frequency. Only at ff_hot does the servo settle within the run.
.include ../../cells/juramp_channel.spice
.include ../rig.inc
.include ../ctl_record.inc
vsig tissue vref dc 0 sin(0 2.5m 100 0)

.control
set wr_singlescale
set wr_vecnames
op
let out_dc = v(out)
set out_dc_v = $&out_dc
tran 5u 0.3 0 5u
wrdata lfp.dat v(out)
meas tran out_first avg v(out) from=0.1 to=0.2
meas tran out_last avg v(out) from=0.2 to=0.3
meas tran out_max max v(out) from=0.2 to=0.3
meas tran out_min min v(out) from=0.2 to=0.3
let lfp_amp_v = (out_max - out_min) / 2
let lfp_shift_mv = (out_last - $out_dc_v) * 1000
let lfp_walk_mv = (out_last - out_first) * 1000
print lfp_amp_v lfp_shift_mv lfp_walk_mv
.endc
.end
