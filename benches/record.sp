* record: the channel's main job. The sequencer wakes it from power-down (pd falls at 60 us, after 60 us in power-down from the start),
* then a train of three extracellular spikes (biphasic, -100 uV / +50 uV, 0.8 ms each) arrives
* through the electrode. spike_gain_db (benches/measure/spikes.py) is the gain of the spikes'
* peak-to-peak, from the tissue source to out, over the train.
.include ../cells/juramp_channel.spice
.include rig.inc
.include seq.inc
vpd pd_s 0 pwl(0 {vdd} 60u {vdd} 60.005u 0)
rpd pd_s pd 1k
vhp hp_s 0 0
* spikes start at 0.4, 1.4 and 2.4 ms, after the 150 us wake-up (done near 210 us)
vsig tissue vref pwl(0 0 0.4m 0 0.55m -100u 0.8m 50u 1.2m 0
+ 1.4m 0 1.55m -100u 1.8m 50u 2.2m 0
+ 2.4m 0 2.55m -100u 2.8m 50u 3.2m 0 3.4m 0)
.control
tran 0.1u 3.4m
set wr_singlescale
set wr_vecnames
wrdata record.dat v(tissue,vref) v(out)
meas tran ready_at_0m3 find v(ready) at=0.3m
.endc
.end
