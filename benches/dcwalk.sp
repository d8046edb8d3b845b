* dcwalk: out's DC level under a 1 kHz tone of 0.3 V amplitude at the output, recording state
* dc_walk_mv is the mean of out over the last two periods (18-20 ms) minus its mean over the second
* and third (1-3 ms). The first window leaves out the offset that the amplifier's own distortion
* gives within a period, which is the thd row's, and keeps the walk that leakage rectified by the
* pseudo-resistors integrates. The tone starts at zero phase, and its amplitude at the tissue
* source is 0.3 V over the gain that an .ac finds at 1 kHz.
.include ../cells/juramp_channel.spice
.include rig.inc
.include ctl_record.inc
vsig tissue vref dc 0 ac 1 sin(0 1m 1k)

.control
op
let out_op = v(out)

* tone sized from the gain at 1 kHz
ac lin 1 1k 1k
let amp = 0.3 / mag(v(out))
echo "tone_v = $&amp"
alter @vsig[sin] = [ 0 $&amp 1k ]

* fixed step: 100 points a period
tran 10u 20m 0 10u
meas tran out_first avg v(out) from=1m to=3m
meas tran out_last avg v(out) from=18m to=20m
meas tran out_max max v(out) from=19m to=20m
meas tran out_min min v(out) from=19m to=20m
let dc_walk_mv = (out_last - out_first) * 1000
let dc_shift_mv = (out_last - op1.out_op) * 1000
let out_amp_v = (out_max - out_min) / 2
echo "dc_walk_mv = $&dc_walk_mv"
echo "out_amp_v = $&out_amp_v"
echo "dc_shift_mv = $&dc_shift_mv"
.endc
.end
