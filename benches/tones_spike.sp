* tones_spike: spikes over a large low-frequency tissue tone, recording state in spike mode
* The record bench's biphasic spike (-100 uV / +50 uV, 0.8 ms) every 5 ms, alone, then over 5 mV at
* 10 Hz (motion), 1 mV at 50 Hz (mains pickup) and 2.5 mV at 100 Hz (a field potential). Each run
* gives the servo 10 ms to settle (its time constant is about 1 ms) before a window of whole periods
* of the tone; benches/measure/spike_tones.py turns the four records into out's range, its mean's
* shift and the spikes' gain against the run with no tone.
.include ../cells/juramp_channel.spice
.include rig.inc
.include ctl_spike.inc
vtone tone vref dc 0 sin(0 0 10)
vspk tissue tone pwl(0 0 1m 0 1.15m -100u 1.4m 50u 1.8m 0 5m 0 r=0)
ebuf spike 0 tissue tone 1

.control
set wr_singlescale
set wr_vecnames
tran 10u 30m 0 10u
wrdata tones_none.dat v(spike) v(vref) v(out)
alter @vtone[sin] = [ 0 5m 10 ]
tran 10u 110m 0 10u
wrdata tones_10.dat v(spike) v(vref) v(out)
alter @vtone[sin] = [ 0 1m 50 ]
tran 10u 50m 0 10u
wrdata tones_50.dat v(spike) v(vref) v(out)
alter @vtone[sin] = [ 0 2.5m 100 ]
tran 10u 30m 0 10u
wrdata tones_100.dat v(spike) v(vref) v(out)
.endc
.end
