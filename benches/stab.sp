* stab: phase margin of each feedback loop by Tian's method (two .ac runs a loop, 0 V and 0 A
* probes in the channel). The figures come from benches/measure/tian.py, which reads the tables.
*   follow  A1 as unity follower, fast-settle (park 0, fs_r 1, fs_c 1, fs_m 1), cut at A1's output
*   settle  servo through R_fs, fast-settle, cut at A1's + input
*   soft    A1 through C_f in parallel with R_m, SOFT (park 0, fs_r 0, fs_c 0, fs_m 1), cut at A1's output
*   main    A1 through C_f, recording (park 0, fs_r 0, fs_c 0, fs_m 0), cut at A1's output
*   opamp   A2 through C_I, recording, cut at A2's output
*   servo   servo through R_eq, recording, cut at A1's + input
.include ../cells/juramp_channel.spice
.include rig.inc
vsig tissue vref dc 0 ac 0
ven en_d 0 {vdd}
ren en_d en 1k
vpark park_d 0 0
rpark park_d park 1k
vfsr fs_r_d 0 {vdd}
rfsr fs_r_d fs_r 1k
vfsc fs_c_d 0 {vdd}
rfsc fs_c_d fs_c 1k
vfsm fs_m_d 0 {vdd}
rfsm fs_m_d fs_m 1k
vhpo hp_on_d 0 0
rhpo hp_on_d hp_on 1k
.control
set wr_singlescale
set wr_vecnames
* ---- fast-settle ----
alter @v.xdut.vprobe_a1[acmag] = 1
ac dec 20 10u 1g
wrdata tian_follow_v.dat v(xdut.a1o) i(v.xdut.vprobe_a1)
alter @v.xdut.vprobe_a1[acmag] = 0
alter @i.xdut.iprobe_a1[acmag] = 1
ac dec 20 10u 1g
wrdata tian_follow_i.dat v(xdut.a1o) i(v.xdut.vprobe_a1)
alter @i.xdut.iprobe_a1[acmag] = 0
alter @v.xdut.vprobe_vi[acmag] = 1
ac dec 20 10u 1g
wrdata tian_settle_v.dat v(xdut.vi) i(v.xdut.vprobe_vi)
alter @v.xdut.vprobe_vi[acmag] = 0
alter @i.xdut.iprobe_vi[acmag] = 1
ac dec 20 10u 1g
wrdata tian_settle_i.dat v(xdut.vi) i(v.xdut.vprobe_vi)
alter @i.xdut.iprobe_vi[acmag] = 0
* ---- soft ----
alter @vfsr[dc] = 0
alter @vfsc[dc] = 0
alter @v.xdut.vprobe_a1[acmag] = 1
ac dec 20 10u 1g
wrdata tian_soft_v.dat v(xdut.a1o) i(v.xdut.vprobe_a1)
alter @v.xdut.vprobe_a1[acmag] = 0
alter @i.xdut.iprobe_a1[acmag] = 1
ac dec 20 10u 1g
wrdata tian_soft_i.dat v(xdut.a1o) i(v.xdut.vprobe_a1)
alter @i.xdut.iprobe_a1[acmag] = 0
* ---- recording ----
alter @vfsm[dc] = 0
alter @v.xdut.vprobe_a1[acmag] = 1
ac dec 20 10u 1g
wrdata tian_main_v.dat v(xdut.a1o) i(v.xdut.vprobe_a1)
alter @v.xdut.vprobe_a1[acmag] = 0
alter @i.xdut.iprobe_a1[acmag] = 1
ac dec 20 10u 1g
wrdata tian_main_i.dat v(xdut.a1o) i(v.xdut.vprobe_a1)
alter @i.xdut.iprobe_a1[acmag] = 0
alter @v.xdut.vprobe_a2[acmag] = 1
ac dec 20 10u 1g
wrdata tian_opamp_v.dat v(xdut.a2o) i(v.xdut.vprobe_a2)
alter @v.xdut.vprobe_a2[acmag] = 0
alter @i.xdut.iprobe_a2[acmag] = 1
ac dec 20 10u 1g
wrdata tian_opamp_i.dat v(xdut.a2o) i(v.xdut.vprobe_a2)
alter @i.xdut.iprobe_a2[acmag] = 0
alter @v.xdut.vprobe_vi[acmag] = 1
ac dec 20 10u 1g
wrdata tian_servo_v.dat v(xdut.vi) i(v.xdut.vprobe_vi)
alter @v.xdut.vprobe_vi[acmag] = 0
alter @i.xdut.iprobe_vi[acmag] = 1
ac dec 20 10u 1g
wrdata tian_servo_i.dat v(xdut.vi) i(v.xdut.vprobe_vi)
.endc
.end
