* the chip around one channel, less its supply source (rig.inc)
vrefsrc vref_s 0 {vdd/2}
rref vref_s vref 1k
cref vref 0 100p
vmref vref vref_dut 0
rspread tissue el_i 5k
cel el_i el 78.5p
cload out 0 2p
iref ibias 0 0.5u
xdut vdd 0 vref_dut ibias el out en park fs_r fs_c fs_m hp_on juramp_channel
