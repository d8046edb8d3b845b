# juramp neural-recording channel

juramp is one channel of a multi-electrode neural recording front end, a hard macro on SKY130 at
1.8 V. The electrode's own capacitance (78.5 pF) is the input capacitor of a capacitive-feedback
amplifier (A1) with a 0.7 pF MIM feedback capacitor, which sets a mid-band gain of about 41 dB.
Its low-frequency suppression is a servo: a Miller integrator (A2, 15 pF) through a tera-ohm
pseudo-resistor holds the output's DC level at vref and places the lower corner below 35 Hz at
every corner. The servo's time constant is seconds long, so a sequencer (juramp_seq) wakes the
channel from power-down in a fixed, bounded sequence of switch states that ends in recording
150.5 us after pd is released.

The channel records in one of two modes, chosen on the sequencer's pin hp. In the wide mode (hp
low), the specification's configuration, the servo's only resistance is the pseudo-resistor, and
the passband reaches down to fractions of a hertz. In the spike mode (hp high) a linear element
R_hp of about 8 Gohm takes its place and puts the lower corner between 100 and 250 Hz
at every corner, so field potentials, motion and mains pickup are rejected before out while
spikes pass.

| mode | hp | lower corner | for |
|---|---|---|---|
| wide | 0 | 6 mHz to 33 Hz over the corners | spikes with field potentials, where the tissue signal below 100 Hz is small |
| spike | 1 | 100 to 250 Hz | spikes alone, with field potentials, motion or 50 Hz present at the electrode |

Choose the spike mode whenever the low-frequency content of the recording is not needed. A tone of
a few millivolts below 100 Hz moves the wide mode's output level by tens of millivolts (see the
application notes), and a wake during such a tone stores its level on the electrode as DC for
tens of milliseconds or longer. In the spike mode both are gone within a few milliseconds.

Unless a figure names another run, the figures here come from `signoff run signoff/juramp.toml`
over its three corners, with A1 extracted from its layout and the other blocks on the schematic.

The channel is recorded into a 2 pF sampling capacitor, and its output rests at vref plus an
untrimmed offset within 1.6 mV at 3 sigma of mismatch (offset bench).

```
 tissue (vref + v_sig)        electrode                         ┌──── C_f (MIM) ───┐
   o──── 5 kΩ ──── 78.5 pF ──────────── el ──┬── X ─────────────┤                  │
                                             │             ┌────┴─ R_f (pseudo) ───┤
                                             │   ┌──────┐  │  ┌── S3: R_m (SOFT) ──┤
                                             └──-┤ A1   ├──┴──┴── out ──┬── 2 pF
                                           vi ──+┤ OTA  │               │
                                             │   └──────┘               │
                          ┌──── C_I (MIM) ───┤                          │
                          │   ┌──────┐       │                          │
                     S ───┴──-┤ A2   ├───────┘ vi                       │
                     │  vref─+┤opamp │                                  │
                     └── R_eq (pseudo) ─────────────────────────────────┘
 S1: out to S via R_fs (fs_r)   S2: out to X (fs_c)   S3: out to X via R_m (fs_m)
 P1: out to vref, P2: vi to vref (park)
```

## Pins

The channel (cells/juramp_channel.spice, subcircuit juramp_channel):

| pin | direction | level or range | function |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | analog supply |
| vss | supply | 0 V | ground and substrate |
| vref | input | vdd/2 | reference of the integrator and of the tissue (bath); draws under 10 nA in power-down |
| ibias | input | 0.5 uA sunk by a noiseless reference of high output resistance (the benches use an ideal current source), about 0.7 V when enabled | bias reference; the channel supplies the current from vdd through its own diode and clamps the pin to vss in power-down |
| el | input | vref -/+ 10 mV of signal | electrode, through its own capacitance |
| out | output | vref -/+ 0.45 V for THD under 1 % | amplifier output, into the 2 pF sampling capacitor |
| en | input | 0 or vdd | 1 biases the channel |
| park | input | 0 or vdd | 1 holds out and vi at vref |
| fs_r | input | 0 or vdd | 1 closes S1, the servo through R_fs |
| fs_c | input | 0 or vdd | 1 closes S2, A1 as a unity follower |
| fs_m | input | 0 or vdd | 1 closes S3, R_m across C_f |
| hp_on | input | 0 or vdd | 1 closes R_hp from out to S and holds R_eq's out side at vref, the spike mode |

The sequencer (rtl/juramp_seq.sv, module juramp_seq, sky130 standard cells):

| pin | direction | level or range | function |
|---|---|---|---|
| clk | input | 1 MHz | sequencer clock |
| rst_n | input | active low | asynchronous reset into OFF |
| pd | input | 1 = power-down | enters OFF asynchronously, is released through a two-flop synchroniser |
| fs_count[7:0] | input | 0 to 255 (0 acts as 1) | SETTLE length in clock cycles; 80 is the setting characterised here |
| hp | input | 1 = spike mode | recording mode, asynchronous, passes a two-flop synchroniser |
| en, park, fs_r, fs_c, fs_m, hp_on | output | 0 or vdd | the channel's control pins, one change per clock step |
| ready | output | 1 in RECORD | the output is within 5 mV of its DC level |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| temperature | 0 | 27 | 70 | °C |
| vref | | vdd/2 | | V |
| reference current into ibias | | 0.5 | | uA |
| electrode capacitance | | 78.5 | | pF |
| electrode spreading resistance | | 5 | | kohm |
| load on out | | 2 | | pF |
| sequencer clock | | 1 | | MHz |
| fs_count | 80 | 80 | 255 | cycles |

The corners of the characteristics are tt (1.8 V, 27 °C), ss_cold (ss, 1.7 V, 0 °C, resistors and
capacitors high) and ff_hot (ff, 1.9 V, 70 °C, resistors and capacitors low). The four crossings
of these ranges (fast at low supply, slow at high supply, and each process against the opposite
passives) were run once for every block and are reported in doc/crossings.md.

## Electrical characteristics

Conditions are those above, the tissue source driving the electrode model (5 kohm in series with
78.5 pF), vref from vdd/2 through 1 kohm with 100 pF, out into 2 pF, ibias sunk by an ideal 0.5 uA
current source, and the control pins through 1 kohm with 5 ns edges. Except where the source column says otherwise, every figure comes from
ngspice on the kit's models with A1 extracted from its layout (capacitances only) and the other
blocks on the schematic, with their junction areas and estimated wire loads.

<!-- characteristics:begin -->
Generated by doc/results.py from `signoff run signoff/juramp.toml`. Min and max are taken over the three corners and their mismatch samples, typ is the tt figure without mismatch.

| parameter | condition | min | typ | max | unit | limit | source | bench |
|---|---|---|---|---|---|---|---|---|
| mid-band gain | 1 kHz, tissue to out | 39.66 | 40.6 | 41.6 | dB | ≥ 38 | A1 extracted, rest schematic | ac |
| input-referred noise | 300 Hz to 10 kHz, electrode's 5 kohm included | 4.276 | 4.754 | 5.569 | uVrms | ≤ 6 | A1 extracted, rest schematic | noise |
| lower -3 dB frequency | against the 1 kHz gain | 0.005709 | 0.2585 | 33.35 | Hz | ≤ 300 | A1 extracted, rest schematic | ac |
| upper -3 dB frequency | against the 1 kHz gain | 12058 | 13924 | 15387 | Hz | ≥ 10000 | A1 extracted, rest schematic | ac |
| output offset, untrimmed | out - vref, mean -/+ 3 sigma of mismatch samples | -1.203 | -0.1394 | 1.526 | mV | ≥ -15 … ≤ 15 | A1 extracted, rest schematic | offset |
| wake-up time | pd release to out within 5 mV of its DC level, fs_count 80 | 150.5 | 150.5 | 150.5 | us | ≤ 200 | A1 extracted, rest schematic | wakeup |
| wake-up error | residual plus 3 sigma of the frozen-noise estimate | 2.168 | 2.664 | 3.314 | mV | ≤ 5 | A1 extracted, rest schematic | wakeup |
| frozen-noise estimate | noise held on the electrode node when S3 opens, from .noise | 0.6002 | 0.7709 | 1.044 | mVrms |  | A1 extracted, rest schematic | wakeup |
| soft-phase time constant | R_m C_f | 8.849 | 9.906 | 11.33 | us |  | A1 extracted, rest schematic | wakeup |
| spike gain after wake-up | spike train's peak-to-peak, tissue to out | 39.24 | 40.22 | 41.2 | dB | ≥ 38 | A1 extracted, rest schematic | record |
| supply current, recording | reference current included | 14.25 | 14.3 | 14.32 | uA | ≤ 16 | A1 extracted, rest schematic | power |
| supply current, power-down |  | 10.48 | 17.38 | 50.26 | nA | ≤ 100 | A1 extracted, rest schematic | power |
| vref current, power-down |  | 1.59 | 2.282 | 2.282 | nA | ≤ 10 | A1 extracted, rest schematic | power |
| wake-up time, long power-down | as the wake-up time, after 10 s of power-down | 150.5 | 150.5 | 150.5 | us | ≤ 200 | A1 extracted, rest schematic | wakeup_long |
| supply current, long power-down | averaged over 5 to 10 s of power-down | 10.02 | 16.82 | 50.67 | nA | ≤ 100 | A1 extracted, rest schematic | wakeup_long |
| vref current, long power-down | averaged over 5 to 10 s of power-down | 1.565 | 1.808 | 3.166 | nA | ≤ 10 | A1 extracted, rest schematic | wakeup_long |
| supply rejection, input-referred | 1 kHz | 66.13 | 77.08 | 77.08 | dB | ≥ 60 | A1 extracted, rest schematic | psrr |
| harmonic distortion | 1 kHz, 0.3 V output amplitude | 0.07628 | 0.07628 | 0.2657 | % | ≤ 1 | A1 extracted, rest schematic | thd |
| output mean walk | 20 ms of a 0.3 V-amplitude 1 kHz output tone | -0.374 | -0.374 | 0.3311 | mV | ≥ -1 … ≤ 1 | A1 extracted, rest schematic | dcwalk |
| out shift per fA into S | current injected into the servo's summing node | -193.4 | -5.249 | -0.05059 | mV/fA |  | A1 extracted, rest schematic | offset |
| out shift per fA into X | current injected into the electrode node | -0.005899 | -0.0001593 | -1.652e-06 | mV/fA |  | A1 extracted, rest schematic | offset |
| model gain error | model against transistors, 1 kHz | 0.02645 | 0.04385 | 0.04385 | dB | ≤ 0.5 | model and A1 extracted, rest schematic | model |
<!-- characteristics:end -->

### Spike mode

The same conditions with hp high. R_hp is a chain of sixteen weak-inversion sections whose gates
follow their own middle nodes, biased by a replica from the bias line (cells/juramp_hp.spice). It
stays biased in both modes, so only its T-switch changes with the mode. In power-down a sink of
about 1.8 nA (1.6 to 1.9 nA over the corners, the reference alone on the schematic) from the
element's own reference takes the bias line's place, so the element stays biased there too. It was
in place when ready rose after the wakeup benches' short power-down and after one of 10 s
(wakeup_spike and wakeup_spike_long, the rows marked "long power-down"). Not at 70 C: there, with
tt and ss transistors, the sink runs at 0.62 to 0.72 of the bias line's share, and after 10 s of
power-down out leaves the 5 mV band for up to 1.1 ms after release, 7.7 mV off at its peak (row
spike_wakeup_long_hot, listed in signoff/pending; `signoff sim signoff/juramp.toml
wakeup_spike_long`, A1 extracted, rest schematic). The results table below predates that row.

<!-- spike:begin -->
Generated by doc/results.py from `signoff run signoff/juramp.toml`. Min and max are taken over the three corners and their mismatch samples, typ is the tt figure without mismatch.

| parameter | condition | min | typ | max | unit | limit | source | bench |
|---|---|---|---|---|---|---|---|---|
| lower -3 dB frequency | against the 1 kHz gain, with 30 mismatch samples at tt | 121.1 | 158.3 | 184.6 | Hz | ≥ 100 … ≤ 250 | A1 extracted, rest schematic | ac_spike |
| mid-band gain | 1 kHz, tissue to out | 39.63 | 40.52 | 41.48 | dB | ≥ 38 | A1 extracted, rest schematic | ac_spike |
| upper -3 dB frequency | against the 1 kHz gain | 13130 | 14986 | 16078 | Hz | ≥ 10000 | A1 extracted, rest schematic | ac_spike |
| input-referred noise | 300 Hz to 10 kHz, electrode's 5 kohm included | 4.487 | 4.905 | 5.729 | uVrms | ≤ 6 | A1 extracted, rest schematic | noise_spike |
| R_hp | the element alone, at rest | 6.297 | 7.063 | 8.149 | GOhm |  | A1 extracted, rest schematic | hp |
| R_hp linearity | current against V / R_hp to -/+ 0.3 V, the element alone | 3.328 | 3.328 | 6.936 | % | ≤ 10 | A1 extracted, rest schematic | hp |
| output offset, untrimmed | out - vref | -2.036 | -0.3118 | -0.2773 | mV |  | A1 extracted, rest schematic | offset_spike |
| out shift per fA into S | magnitude | 0.0063 | 0.007067 | 0.008149 | mV | ≤ 0.1 | A1 extracted, rest schematic | offset_spike |
| servo phase margin | recording | 90.38 | 90.38 | 91.94 | deg | ≥ 45 | A1 extracted, rest schematic | stab_spike |
| wake-up time | pd release to out within 5 mV of its DC level, fs_count 80 | 150.5 | 150.5 | 150.5 | us | ≤ 200 | A1 extracted, rest schematic | wakeup_spike |
| wake-up error | residual plus 3 sigma of the frozen-noise estimate | 5.326 | 5.519 | 6.469 | mV | ≤ 5 | A1 extracted, rest schematic | wakeup_spike |
| step decay after ready | time constant of a 100 uV tissue step | 0.9564 | 1.04 | 1.061 | ms | ≥ 0.6366 … ≤ 1.5915 | A1 extracted, rest schematic | wakeup_spike |
| wake-up time, long power-down | as the wake-up time, after 10 s of power-down | 150.5 | 150.5 | 150.5 | us | ≤ 200 | A1 extracted, rest schematic | wakeup_spike_long |
| out after ready, long power-down | largest distance from its DC level until the test step, after 10 s of power-down | -4.129 | -1.016 | -1.016 |  |  | A1 extracted, rest schematic | wakeup_spike_long |
| supply current, long power-down | averaged over 5 to 10 s of power-down | 10.02 | 16.82 | 50.67 | nA | ≤ 100 | A1 extracted, rest schematic | wakeup_spike_long |
| out at ready after a mode change | hp toggled while recording, both ways, against V_DC | 0.3754 | 0.3754 | 1.422 | mV | ≤ 5 | A1 extracted, rest schematic | hp_change |
| out's excursion over a tone | 5 mV 10 Hz, 1 mV 50 Hz or 2.5 mV 100 Hz, with spikes | 0.1442 | 0.1482 | 0.1512 | V | ≤ 0.3 | A1 extracted, rest schematic | tones_spike |
| out's mean shift over a tone | the same tones, against spikes alone | 0.5277 | 0.5277 | 1.372 | mV | ≥ -5 … ≤ 5 | A1 extracted, rest schematic | tones_spike |
| spike gain change over a tone | the same tones, against spikes alone | 0.01164 | 0.02711 | 0.09955 | dB | ≥ -1 … ≤ 1 | A1 extracted, rest schematic | tones_spike |
| output mean shift, fast large swing | 1 kHz, 0.3 V at out, against rest, with 30 mismatch samples at tt | 0.03378 | 5.165 | 27.07 | mV | ≥ -1 … ≤ 1 | A1 extracted, rest schematic | dcwalk_spike |
| wide mode: out's mean shift | 1 mV at 50 Hz at the tissue | -4.445 | -3.438 | 34.53 | mV |  (stretch) | A1 extracted, rest schematic | tones_wide |
| wide mode: out's mean shift | 2.5 mV at 100 Hz at the tissue | -19.96 | -17.59 | 86.34 | mV |  (stretch) | A1 extracted, rest schematic | tones_wide |
<!-- spike:end -->

## Wake-up sequence

| state | cycles | starts at (us) | en | park | fs_r | fs_c | fs_m | ready | what holds |
|---|---|---|---|---|---|---|---|---|---|
| OFF | while pd | | 0 | 1 | 1 | 1 | 1 | 0 | bias off, ibias clamped, out and vi parked at vref, R_hp biased by its own reference |
| BIAS | 8 | 2.5 | 1 | 1 | 1 | 1 | 1 | 0 | bias lines settle while parked |
| SETTLE | fs_count | 10.5 | 1 | 0 | 1 | 1 | 1 | 0 | A1 a unity follower, the servo through R_fs |
| RELEASE | 4 | 90.5 | 1 | 0 | 0 | 1 | 1 | 0 | S1 opens while A1 has unity gain |
| SOFT | 56 | 94.5 | 1 | 0 | 0 | 0 | 1 | 0 | S2 opens into R_m, the charge on the electrode node relaxes with tau_m |
| RECORD | until pd | 150.5 | 1 | 0 | 0 | 0 | 0 | 1 | S3 opens, recording |

Times are from pd's fall at 1 MHz with fs_count = 80. The synchroniser passes pd's fall on the
second clock edge after it, so the wake-up lasts between 2 and 3 cycles more than the states'
sum. The benches release pd half a cycle before a clock edge, which gives 2.5 + 8 + fs_count + 4 +
56 cycles. At every corner the output is within 5 mV of its DC level when ready rises, and stays
within it until the wakeup bench applies its 100 uV test step at the tissue.

Opening S3 freezes the noise that the SOFT state leaves on the electrode node. ngspice's devices
are silent in a transient, so this frozen noise is an estimate from .noise of the SOFT state, as
the rms of the charge that the opening holds, referred to out. The estimate is listed as
"frozen-noise estimate" above. The wake-up error adds three times the estimate to the residual
that the transient shows, and stays under 5 mV.

A change of hp while recording drops ready on the third clock edge after it and re-runs the wake
states without power-down: fs_m, fs_c and fs_r close one a cycle, hp_on takes the new mode in
SETTLE, and SETTLE, RELEASE and SOFT follow. ready rises again fs_count + 66 to fs_count + 67
cycles after the change (146.5 us with fs_count = 80), with out within 5 mV of the new mode's DC
level (hp_change bench). A change in OFF is taken there. A change in the last two cycles of SOFT
is seen only after RECORD has begun, so ready is high for one cycle before the re-run.

The wake-up figures are for a power-down entered from recording, which leaves the
pseudo-resistors' wells near vref. The rows marked "long power-down" hold it for 10 s first, long
enough for every node that leakage moves to settle. The first wake after the supply comes up
starts from wells at unknown levels and was not simulated.

## Typical curves

![gain against frequency](ac.png)

![input-referred noise density](noise.png)

![wake-up at three corners](wakeup.png)

![harmonic distortion against output amplitude](thd.png)

The distortion reaches 1 % at an output amplitude of 0.52 V at tt, 0.47 V at ss_cold and 0.50 V at
ff_hot (thd_sweep bench, 1 kHz, interpolated between its 0.1 V steps). The
noise density and the distortion sweep come from the datasheet's own configuration
(benches/plots/juramp_plots.toml, `make plots`), which adds those two benches to the channel's.

## Layout

A1, the main amplifier, is drawn by layout/juramp_ota.py (klayout.db) and extracted for every
channel bench. Its input pair is common-centroid with dummies, and its mirrors and degeneration
resistors are interdigitated inside guard rings. The other blocks are on the schematic.

![layout of A1](layout.png)

The sequencer is synthesised, placed and routed by the kit's stock OpenROAD flow for the sky130hd
standard cells (flow/, `make flow`): 16 flops and 185 cells on a 60.9 x 60.9 um die, with no
routing or DRC violation and 0.103 ns of hold slack at the fast corner (internal checks).

![layout of the sequencer](seq_layout.png)

## Application notes

The output level rests on the balance of currents into the servo's summing node S, which the
pseudo-resistor carries at femtoamperes and below. The kit's models have no gate leakage, so
the table gives the shift of out per femtoampere injected into S and into the electrode node X.
At ss_cold a femtoampere into S moves out by about 0.2 V, and the silicon's leakage there is not
known from the models.

The noise and supply-rejection figures assume the ideal reference current of the conditions. The
reference's own noise current reaches A1's input through A2's bias, and its finite output
resistance turns supply ripple into bias current, so both add to the input-referred noise and
reduce the supply rejection. A plain NMOS mirror as the reference (20/20 um, its gate filtered at
1.6 Hz) fails the noise row at ff_hot and brings the supply rejection below 60 dB (a run outside
the project's benches, not repeated here), so the chip's reference must be filtered and of high
output resistance.

A 50 mV supply step with a 1 us edge moves out by 2.0 / 2.0 / 3.1 mV at its peak (tt / ss_cold /
ff_hot), about 20 uV referred to the input. 2 ms later out still sits 0.8 / 2.0 / -1.4 mV from its
rest level, and the step back moves it by 2.7 / 3.5 / 2.5 mV (supply_step bench, `signoff sim
benches/plots/juramp_plots.toml supply_step --corner tt,ss_cold,ff_hot`, schematic with A1
extracted).

A large tissue signal below a few hundred hertz moves the wide mode's output level, because the
pseudo-resistors rectify the swing that it puts across them. The table of the spike mode gives the
shift for 1 mV at 50 Hz and 2.5 mV at 100 Hz at every corner (tones_wide bench): where the servo
settles within a run (ff_hot) from a channel transient, and where it takes seconds (tt, ss_cold)
from the element's rectified offset, which agrees with the transient at ff_hot within 0.4 mV. A
field potential of a few millivolts therefore costs tens of millivolts of output range in the wide
mode, and the model's long records do not show it, because the model's pseudo-resistors are
linear. In the spike mode the same tones, and 5 mV of motion at 10 Hz, are attenuated before out,
and the spikes riding on them keep their gain within a tenth of a decibel at tt and ss_cold
(tones_spike bench), and within 0.15 dB at ff_hot. The wide mode's pseudo-resistor leaves the
servo in spike mode, its out side held at vref, so its rectification does not reach out.
Recordings exposed to field potentials, motion or mains pickup should use the spike mode.

The spike mode's element rectifies a fast, large swing: a 1 kHz tone of 0.3 V at out moves out's
mean by a few millivolts (output mean shift, fast large swing, in its table), over the 1 mV that
the plan asks. Spikes are short and rarely reach that swing, and the tones the mode is for move the
mean by under a millivolt.

Internal checks (phase margins, gmin reruns, leakage budgets, the sequencer's timing) are on a
page of their own, doc/internal-checks.md. The real-number model for chip-level simulation is
described in doc/model.md. Its mid-band gain agrees with the transistors' within 0.04 dB at
every corner (model gain error above).
