* control pins held at the sequencer's RECORD levels (en 1, park 0, fs_r 0, fs_c 0, fs_m 0) in spike
* mode (hp_on 1), each
* through the 1 kohm output resistance of the logic that drives it
ven en_d 0 {vdd}
ren en_d en 1k
vpark park_d 0 0
rpark park_d park 1k
vfsr fs_r_d 0 0
rfsr fs_r_d fs_r 1k
vfsc fs_c_d 0 0
rfsc fs_c_d fs_c 1k
vfsm fs_m_d 0 0
rfsm fs_m_d fs_m 1k
vhpo hp_on_d 0 {vdd}
rhpo hp_on_d hp_on 1k
