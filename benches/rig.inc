* juramp bench rig, included by every channel deck: the chip around one channel.
* - supply from the corner's {vdd}
* - vref = vdd/2 from the chip's reference through 1 kohm, decoupled by 100 pF; the meter vmref
*   reads the current that the channel draws from it (power-down current counts it)
* - the tissue node (set by each deck, vref plus the signal) drives the electrode model of the
*   juramp specification, section 3: 5 kohm spreading resistance (its thermal noise included in
*   .noise) in series with 78.5 pF (100 um disc, eps_r 45, 40 nm)
* - out drives the 2 pF sampling capacitance
* - the reference current: the chip's reference sinks 0.5 uA from ibias, and keeps sinking in
*   power-down
vsup vdd 0 {vdd}
vrefsrc vref_s 0 {vdd/2}
rref vref_s vref 1k
cref vref 0 100p
vmref vref vref_dut 0
rspread tissue el_i 5k
cel el_i el 78.5p
cload out 0 2p
iref ibias 0 0.5u
xdut vdd 0 vref_dut ibias el out en park fs_r fs_c fs_m juramp_channel
