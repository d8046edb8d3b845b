* power: supply current recording, then power-down current, from one transient.
* 0-100 us recording (control pins at RECORD levels); at 100 us the pins go to the OFF levels
* (en 0, park = fs_r = fs_c = fs_m = 1) with 10 ns edges through 1 kohm, as the sequencer does on pd.
* idd averages vdd's current over 20-100 us, and ivref_record_na the current through the vref pin
* over the same window (design review T4). ipd averages, over 150-300 us (from 50 us after
* power-down entry), vdd's current plus the magnitude of the average current through the vref pin:
* current taken from vref reaches vss without passing vdd, so vdd alone would hide it. The average
* comes before the magnitude: the trapezoidal rule rings capacitor currents from one step to the
* next, and an average of magnitudes counted that as current (doc/design-notes.md).
* The reference sink stays on in power-down; the ibias pin's level is printed (design review R3).
.include ../cells/juramp_channel.spice
.include rig.inc
vsig tissue vref dc 0
ven en_d 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
ren en_d en 1k
vpark park_d 0 pwl(0 0 100u 0 100.01u {vdd})
rpark park_d park 1k
vfsr fs_r_d 0 pwl(0 0 100u 0 100.01u {vdd})
rfsr fs_r_d fs_r 1k
vfsc fs_c_d 0 pwl(0 0 100u 0 100.01u {vdd})
rfsc fs_c_d fs_c 1k
vfsm fs_m_d 0 pwl(0 0 100u 0 100.01u {vdd})
rfsm fs_m_d fs_m 1k
vhpo hp_on_d 0 0
rhpo hp_on_d hp_on 1k
.tran 0.2u 300u
.meas tran idd_avg avg i(vsup) from=20u to=100u
.meas tran ivdd_pd avg i(vsup) from=150u to=300u
.meas tran ivref_pd avg i(vmref) from=150u to=300u
.meas tran ivref_rec avg i(vmref) from=20u to=100u
.meas tran ibias_pd_v avg v(ibias) from=150u to=300u
.meas tran idd_ua param='-idd_avg*1e6'
.meas tran ipd_na param='(-ivdd_pd + abs(ivref_pd))*1e9'
.meas tran ipd_vref_na param='abs(ivref_pd)*1e9'
.meas tran ivref_record_na param='abs(ivref_rec)*1e9'
.end
