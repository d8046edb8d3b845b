* thd_sweep: harmonic distortion at 1 kHz against output amplitude, recording state
* For the datasheet's plot only. The tone is sized from the mid-band gain of an ac run, as in the thd
* bench; each amplitude's transient starts at the recording operating point and is written to its own
* table, which doc/plots.py fits over three periods from 2 ms.
.include ../../cells/juramp_channel.spice
.include ../rig.inc
.include ../ctl_record.inc
vsig tissue vref dc 0 ac 1 sin(0 1m 1k)

.control
set wr_singlescale
set wr_vecnames
op
ac dec 10 100 10k
let gain = vm(out)
meas ac gain_1k find gain at=1k
* the gain goes into a variable, because each transient makes a new current plot
set gain_v = $&gain_1k
foreach amp_mv 100 200 300 400 500 600 700
  let tone = $amp_mv * 1e-3 / $gain_v
  set tone_v = $&tone
  alter @vsig[sin] = [ 0 $tone_v 1k ]
  tran 0.5u 5m 0 0.5u
  set table = thd_{$amp_mv}.dat
  wrdata $table v(out)
  echo "tone_v_$amp_mv = $tone_v"
end
.endc
.end
