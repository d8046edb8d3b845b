* dcwalk_spike: out's DC level under a 1 kHz tone of 0.3 V amplitude at the output, recording state
* in spike mode. spike_dc_walk_mv is out's mean over the two periods 18-20 ms less its level at rest
* (the .op): the servo settles within about 1 ms here, so what the element rectifies has moved out
* by then. The tone is sized as in the dcwalk bench, from the gain at 1 kHz and then from the output
* amplitude that a 3 ms run gives.
.include ../cells/juramp_channel.spice
.include rig.inc
.include ctl_spike.inc
vsig tissue vref dc 0 ac 1 sin(0 1m 1k)

.control
op
let out_op = v(out)

* tone sized from the gain at 1 kHz
ac lin 1 1k 1k
let amp_ac = 0.3 / mag(v(out))
alter @vsig[sin] = [ 0 $&amp_ac 1k ]

* rescaled from the output amplitude over 2-3 ms
tran 10u 3m 0 10u
meas tran pre_max max v(out) from=2m to=3m
meas tran pre_min min v(out) from=2m to=3m
let amp = ac1.amp_ac * 0.6 / (pre_max - pre_min)
echo "spike_tone_v = $&amp"
alter @vsig[sin] = [ 0 $&amp 1k ]

* fixed step: 100 points a period
tran 10u 20m 0 10u
meas tran out_first avg v(out) from=8m to=10m
meas tran out_last avg v(out) from=18m to=20m
meas tran out_max max v(out) from=19m to=20m
meas tran out_min min v(out) from=19m to=20m
let spike_dc_walk_mv = (out_last - op1.out_op) * 1000
let spike_walk_late_mv = (out_last - out_first) * 1000
let spike_out_amp_v = (out_max - out_min) / 2
echo "spike_dc_walk_mv = $&spike_dc_walk_mv"
echo "spike_walk_late_mv = $&spike_walk_late_mv"
echo "spike_out_amp_v = $&spike_out_amp_v"
.endc
.end
