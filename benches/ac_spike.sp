* ac_spike: mid-band gain, lower and upper -3 dB frequencies, recording state in spike mode
* Tissue signal of 1 V ac on the bath (vref); gain from the tissue source through the electrode.
* The sweep starts at 1 mHz, so that a channel left in wide mode still shows its own corner.
.include ../cells/juramp_channel.spice
.include rig.inc
.include ctl_spike.inc
vsig tissue vref dc 0 ac 1
.control
op
ac dec 40 1m 10meg
let gdb = vdb(out)
meas ac spike_gain_db find gdb at=1k
let g3 = spike_gain_db - 3
meas ac spike_f_low_hz when gdb=g3 cross=last to=1k
meas ac spike_f_high_hz when gdb=g3 cross=1 from=1k
set wr_singlescale
set wr_vecnames
wrdata ac_spike.dat gdb
.endc
.end
