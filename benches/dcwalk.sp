* dcwalk: out's DC level under a 1 kHz tone of 0.3 V amplitude at the output, recording state
* dc_walk_mv is the mean of out over the two periods 58-60 ms minus its mean over 40-42 ms, so it
* spans 20 ms after a 40 ms start. The start lets the tone's own high-pass transient decay: it
* is ~A f_low / f at out with time constant 1 / (2 pi f_low), and after 40 ms it moves the
* figure by at most 0.16 mV for any f_low. Windows of whole periods leave out the
* offset that the amplifier's own distortion gives within a period, which is the thd row's, and
* keep the walk that leakage rectified by the pseudo-resistors integrates. The tone's amplitude
* at the tissue source is first 0.3 V over the gain that an .ac finds at 1 kHz, then rescaled by
* the output amplitude that a 3 ms run gives, since the amplifier compresses at that swing.
.include ../cells/juramp_channel.spice
.include rig.inc
.include ctl_record.inc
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
echo "tone_v = $&amp"
alter @vsig[sin] = [ 0 $&amp 1k ]

* fixed step: 100 points a period
tran 10u 60m 0 10u
meas tran out_first avg v(out) from=40m to=42m
meas tran out_last avg v(out) from=58m to=60m
meas tran out_max max v(out) from=59m to=60m
meas tran out_min min v(out) from=59m to=60m
let dc_walk_mv = (out_last - out_first) * 1000
let dc_shift_mv = (out_last - op1.out_op) * 1000
let out_amp_v = (out_max - out_min) / 2
echo "dc_walk_mv = $&dc_walk_mv"
echo "out_amp_v = $&out_amp_v"
echo "dc_shift_mv = $&dc_shift_mv"
.endc
.end
