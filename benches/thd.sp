* thd: harmonic distortion at 1 kHz for a 0.3 V output amplitude, recording state
* The tissue tone is sized from the mid-band gain of an ac run, so that out swings 0.3 V. The transient starts
* at the recording operating point; benches/measure/thd.py fits the harmonics over five periods from 2 ms.
.include ../cells/juramp_channel.spice
.include rig.inc
.include ctl_record.inc
vsig tissue vref dc 0 ac 1 sin(0 1m 1k)

.control
set wr_singlescale
set wr_vecnames
op
ac dec 10 100 10k
let gain = vm(out)
meas ac gain_1k find gain at=1k
let amp = 0.3 / gain_1k
set tone = $&amp
alter @vsig[sin] = [ 0 $tone 1k ]
tran 0.5u 7m 0 0.5u
wrdata thd.dat v(out)
echo "tone_v = $tone"
.endc
.end
