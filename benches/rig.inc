* juramp bench rig, included by every channel deck: the chip around one channel.
* - supply from the corner's {vdd}; the rest of the chip is in rig_chip.inc, which a deck with its
*   own supply source includes alone
* - vref = vdd/2 from the chip's reference through 1 kohm, decoupled by 100 pF; the meter vmref
*   reads the current that the channel draws from it (power-down current counts it)
* - the tissue node (set by each deck, vref plus the signal) drives the electrode model of the
*   juramp specification, section 3: 5 kohm spreading resistance (its thermal noise included in
*   .noise) in series with 78.5 pF (100 um disc, eps_r 45, 40 nm)
* - out drives the 2 pF sampling capacitance
* - the reference current: the chip's reference sinks 0.5 uA from ibias, and keeps sinking in
*   power-down
vsup vdd 0 {vdd}
.include rig_chip.inc
