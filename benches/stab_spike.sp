* stab_spike: the servo's loop in spike mode, R_hp across R_eq, cut at A1's + input (Tian's method,
* benches/measure/tian.py prints pm_servo_spike_deg)
.include ../cells/juramp_channel.spice
.include rig.inc
.include ctl_spike.inc
vsig tissue vref dc 0
.control
set wr_singlescale
set wr_vecnames
op
alter @v.xdut.vprobe_vi[acmag] = 1
ac dec 20 1m 1g
wrdata tian_servo_spike_v.dat v(xdut.vi) i(v.xdut.vprobe_vi)
alter @v.xdut.vprobe_vi[acmag] = 0
alter @i.xdut.iprobe_vi[acmag] = 1
ac dec 20 1m 1g
wrdata tian_servo_spike_i.dat v(xdut.vi) i(v.xdut.vprobe_vi)
.endc
.end
