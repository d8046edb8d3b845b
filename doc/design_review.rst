juramp — design review
======================

Every finding of the reviews, with its failing case, its severity, what was done, and the run
that covers it. The reviews are those of "juramp — design review of the plan": R1–R11 on the
plan, the second review's two cases on the plan, F1–F9 on the first cut, R12–R17 on the revised
plan, T1–T6 on the second cut and R18–R22 on the third revision. N1–N8 were found while building
the second cut, the logic and the datasheet, N9–N11 while building the spike mode's element, and
the last rows cover the model and the logic. Unless a row says otherwise, figures are
tt / ss_cold / ff_hot from ``signoff run signoff/juramp.toml``
with the main amplifier extracted from its layout and every other block on the schematic
(ngspice 45, the kit's models). Rows T1 to N11 give figures of ``signoff sim
signoff/juramp.toml BENCH --corner C --samples 0`` at the corners they name, on the same
configuration. Severity: high breaks a binding row or the channel's function in silicon, medium
breaks a design target or a robustness figure, low costs margin or clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - what it showed
   * - R1
     - gmin's 1e-12 S across every junction sets S and X, not the circuit
     - high
     - gmin = 1e-17 S; the offset bench and the wakeup bench's V_DC solve with the simulator's
       ground on the reference and fine tolerances (benches/rig_vref.inc)
     - own rows gmin_offset, gmin_wakeup (out moves < 0.5 mV when gmin drops tenfold)
     - -0.010 / -0.33 / -0.0001 mV in both benches: met (the first cut's +1.04 mV at ss_cold was
       the .op's tolerance, not the circuit)
   * - R2
     - leakage into S times R_eq moves the output level
     - high
     - every junction on S and X at zero bias when off (T-switches, middle nodes to vref, S3's well
       on vref); pseudo-resistor wells on its middle node with a large out-side junction
     - own row leak_drop (out - S within 2 mV, offset bench)
     - 0.17 / 0.42 / 0.75 mV: met
   * - R3
     - ibias has no path in power-down
     - high
     - series switch opens the reference diode, ibias clamped to vss, lines parked
     - own row ibias_pd (power bench, reference sink kept on)
     - -0.4 mV at every corner: met
   * - R4
     - S2 opened one clock after S1 freezes the unfollowed kick
     - medium
     - RELEASE state between S1 and S2 (4 cycles, once SOFT follows)
     - wakeup bench at every corner
     - residual +0.23 / -0.39 / +0.01 mV from V_DC; the wakeup row and wakeup_noise hold it
   * - R5
     - fast-settle too short at ss_cold
     - high
     - BIAS with everything parked; S1 as kit poly R_fs in a T-switch; SETTLE re-derived at
       ss_cold (fs_count 80, design notes)
     - wakeup and pm_settle at every corner
     - wakeup 150.5 us at every corner; pm_settle 83 / 104 / 72 deg
   * - R6
     - the wake-up figure can't tell a channel that never wakes
     - high
     - wakeup_us = max(fs_m's fall, out's last exit from V_DC +- 5 mV) - pd's fall, no figure
       unless fs_m falls and a 100 uV tissue step then moves out by 30 dB
     - tests/test_measure_wake.py (dead channel, missing edge); fault_settle_slip
     - the step gives 39.3-40.9 dB; the fault reads wakeup_noise 5.44 / 3.99 / 9.41 mV, caught
   * - R7
     - f_high budgeted at the wrong corner
     - medium
     - A1's GBW set at ff_hot; the mirror copies at 0.64 (N4) then cost bandwidth
     - ac bench; ota_ol bench's gbw_hz
     - f_high 14.1 / 15.7 / 12.2 kHz, 11.9 kHz at ff 1.7 V 70 C (limit 10 kHz, under the plan's
       20 kHz at every corner)
   * - R8
     - A1's unity-follower loop unchecked
     - high
     - the follower loop closes through X behind S2 and the electrode, so it crosses near
       0.1 MHz, below the mirror poles
     - locked row pm_follow (stab); juramp_ota's ota_pm on the extracted A1 alone
     - pm_follow 73.5 / 69.6 / 69.4 deg, 60.6 deg at the ss res/cap-low crossing (design 60, N4);
       ota_pm 89.6-94.5 deg at the corners and crossings
   * - R9
     - noise sampled when S2 opens
     - high
     - the SOFT state (F4)
     - wakeup bench's frozen-charge estimate (from .noise)
     - see F4
   * - R10
     - pd through the synchroniser alone: no power-down with the clock stopped
     - high
     - pd enters OFF asynchronously
     - tests/cases/seq_cosim_clkstop.sp in d_cosim (tests/test_seq_cosim.py); the seq bench
       (tb/juramp_seq_tb.sv) asserts pd and rst_n in every state with the clock running and
       stopped; the reset test (tb/juramp_seq_reset_tb.sv) with no clock edge
     - every output in OFF within the bridge delay (d_cosim) and within 1 ns (Icarus); seq_bench
       0 failures of 740 checks, seq_reset 0 unknowns: met
   * - R11
     - input pairs and pseudo-resistor on the wrong threshold flavour
     - high
     - lvt input pairs, standard-Vt pseudo-resistor
     - ac and noise at ss_cold, f_low at ff_hot
     - gain 39.7 dB and noise 4.28 uVrms at ss_cold; f_low 33 Hz at ff_hot: met
   * - second review, case 1
     - noise frozen when S2 opens: residual plus 3 sigma 6.4 / 5.0 / 9.6 mV against 5 mV
     - high
     - the SOFT state (F4)
     - own row wakeup_noise; wakeup_noise_mismatch (10 samples at tt)
     - see F4
   * - second review, case 2
     - the integrator op-amp's output stage draws from vref in power-down
     - medium
     - enb clamp on A2's second-stage gate
     - own row pd_vref (power bench); a copy without the clamp read 97-99 nA
     - 4.1 / 3.6 / 3.3 nA against 10: met
   * - F1
     - out's DC level rests on attoamperes the models leave out (gate leakage, well diodes)
     - high
     - zero-bias junctions on S and X; the kit's n-well diodes drawn into the pseudo-resistor and
       the settle network; the sensitivity printed for the integrator
     - offset bench: out's shift per fA into S and into X
     - -5.2 / -194 / -0.05 mV per fA into S, -0.0002 / -0.006 / -0.000002 into X. At ss_cold a
       femtoampere into S moves out by 0.2 V: the channel relies on the summing node's leakage
       staying in the attoamperes at 0 C, which the kit cannot show (no gate leakage). Open as a
       datasheet figure, not gated
   * - F2
     - the supply reaches out at 0 dB (pair wells on vdd)
     - high
     - A1's pair wells on its tail
     - own row psrr (input-referred, 1 kHz)
     - 77.0 / 69.2 / 66.2 dB against 60: met; 65.7 dB at ff 1.7 V 70 C (crossings)
   * - F3
     - A1 was not the specified current-mirror OTA and had no swing
     - high
     - current-mirror OTA with degenerated mirrors and cascoded outputs (cells/juramp_ota.spice)
     - own rows aol (vref +- 0.3 V) and thd (0.3 V at 1 kHz)
     - aol 72.4 / 72.8 / 70.4 dB, 66.7 at ff 1.7 V 70 C; thd 0.07 / 0.07 / 0.27 %: met
   * - F4
     - the wake-up bound holds only without noise
     - high
     - SOFT state: S2 opens into R_m across C_f (one lvt 1/8 against an 88-finger replica,
       tau_m 9.8 / 11.2 / 8.8 us), then S3 opens; the wakeup bench's transient starts from the
       recording state (N5)
     - own rows wakeup_noise (every corner) and wakeup_noise_mismatch; fault_settle_slip
     - 2.55 / 2.20 / 3.15 mV against 5: met; 2.45-2.59 mV over 10 samples at tt and 3.09-3.27 at
       ff_hot, 2.05-2.30 over the 7 of 10 ss_cold samples whose gmin rerun converged (N6;
       ``signoff sim ... wakeup --samples 10``)
   * - F5
     - the pseudo-resistors rectify
     - high
     - wells on the middle node, one shared well, asymmetric drain junctions, the out-side
       device 1.2/2 so that its gate ties the well to part of out's swing
     - own rows pr_symmetry (element bench), dc_walk (20 ms of a 0.3 V tone)
     - symmetry 1.42 / 1.02 / 2.23 (limit 3); dc_walk -0.36 / +0.26 / +0.09 mV against +-1:
       met at 1 kHz; below 1 kHz not met (N7)
   * - F6
     - A2 is the largest noise source
     - medium
     - A2's tail at 4.5 uA with its mirror degeneration, offset balance and Cc scaled to it (design
       notes, A2's noise share)
     - own row noise_a2_share (noise bench, per-device summary booked to the blocks by
       benches/measure/noise_share.py, tests/test_measure_noise_share.py)
     - A2's share 34.7 / 34.2 / 35.1 % against 40: met; noise 4.75 / 4.28 / 5.57 uVrms against 6;
       stretch 4 not met (A1 is 55 % of the power)
   * - F7
     - numbers in cell comments were wrong
     - low
     - every cell's comments reread; numbers kept only where a run in the design notes gives them
     - reading of every cell netlist under cells/
     - the first cut's header blocks and figures are gone from every cell
   * - F8
     - the benches could not see F2, F3, F5
     - high
     - supply-ripple, distortion and walk benches
     - psrr, thd, dc_walk, aol
     - as F2, F3, F5
   * - F9
     - R1 at ss_cold unresolved
     - high
     - as R1
     - gmin rows
     - met, see R1
   * - R12
     - a lower R_eq by width costs the gain row
     - high
     - R_eq kept near 1 um wide; the junctions, not the gates, grow
     - own row pr_coupling; ac gain
     - coupling 2.22 / 2.27 / 1.99 fF against 5; gain 40.6 / 39.7 / 41.6 dB: met
   * - R13
     - the current-mirror OTA's follower margin and headroom
     - high
     - no switched compensation: the follower crosses near 0.1 MHz through X and the servo;
       degeneration of three units under each NMOS diode and five under each copy, three above
       each PMOS, for 1.7 V
     - pm_follow, aol, thd; aol at ff and 1.7 V, 70 C (crossings)
     - pm_follow 69.4 deg at worst (row 45, design 60); aol at least 70.4 dB over the swing,
       66.7 at ff 1.7 V 70 C
   * - R14
     - wells on the middle node bring back R2
     - high
     - one shared well and a large out-side junction against it
     - leak_drop with the well diode drawn in
     - met, see R2
   * - R15
     - the wake-up budget did not close; SOFT bleeds with the loop's envelope
     - medium
     - BIAS 8, RELEASE 4, SOFT 56 cycles, fs_count 80: 150.5 us
     - own rows wakeup_budget (180 us) and pm_soft
     - 150.5 us at every corner; pm_soft 63.5 / 66.8 / 60.0 deg
   * - R16
     - the noise budget contradicted its rows
     - medium
     - budget re-derived; A1 measured at 3.1-3.9 uVrms
     - noise at every corner and crossing
     - 5.57 uVrms at ff_hot and 5.68 at ff 1.7 V 70 C, over the 5.0 target, inside the row
   * - R17
     - the S-side device's well on vref kills the servo's DC control
     - high
     - withdrawn: middle-node wells
     - element bench pseudores; offset bench
     - R at +-10 mV 5.2 / 192 / 0.050 Tohm; the servo holds out within 1 mV of vref
   * - N1
     - a floating dummy resistor in the drawn A1 broke every channel bench (gain -7.5 dB)
     - high
     - dummies tied to the substrate ring
     - every channel bench on the extracted A1
     - gain 40.7 dB at tt after the fix
   * - N2
     - the kit's combined models carry no n-well diode, and the kit's pd2nw subcircuit cannot
       carry femtoamperes in ngspice
     - medium
     - the settle network wraps the kit's ps2nw model (cells/ps2nw_diode.spice); the
       pseudo-resistor holds the kit's n-well diode parameters without series resistance
     - leak_drop, dc_walk, offset
     - the wells' leakage is in every channel bench
   * - N3
     - a mismatch sample's operating point at ss_cold falls back to ngspice's transient op, far
       from any dc solution
     - medium
     - the offset bench sets the tera-ohm nodes to the reference, refuses an .op whose amplifier
       inputs are more than 20 mV apart, and runs at ngspice's default reltol on the
       reference-grounded rig
     - own row offset_corners (30 samples at ss_cold and ff_hot); the locked offset row
     - every one of 90 samples' first .op converges; mean -/+ 3 sigma -1.26..0.99 / -0.98..1.27 /
       -0.76..1.52 mV against 15: met. The gmin rerun of two ss_cold samples (1, 4) took the
       transient op (signoff's note); those reruns are not gated, and the offsets come from the
       first .op
   * - N4
     - the settle follower had 35.9 deg at ss, 1.7 V, 0 C with res and cap low: above 100 kHz
       out reaches A1's input through R_fs and C_I
     - high
     - five degeneration units under each NMOS mirror copy (copies at 0.64 of the diode
       current), which lowers the crossover
     - make crossings (stab at the four crossings)
     - pm_follow 68.9 / 74.6 / 60.6 / 74.6 deg at the four crossings: met
   * - N5
     - the wakeup bench's transient began from an unbiased, unparked operating point, which
       charged the pseudo-resistors' wells and left a -3.4 mV residual at ff_hot
     - medium
     - the transient starts from the recording state's operating point as initial conditions
     - wakeup at every corner
     - residual +0.23 / -0.39 / +0.01 mV
   * - N6
     - the wakeup bench's SOFT operating point fell back to ngspice's transient op in one tt
       mismatch sample (3) once A2 changed, 1.9 mV off V_DC, and the bench gave no figure
     - medium
     - the SOFT and RELEASE operating points at ngspice's default reltol, as the offset bench (N3)
     - wakeup_mismatch and wakeup_noise_mismatch (10 samples at tt)
     - the sample lands within 0.1 uV of V_DC; every tt and ff_hot sample gives a figure. Open:
       the gmin 1e-18 rerun of 3 of 10 ss_cold samples (wakeup bench) and 2 of 30 (offset
       bench) takes the transient op since A2 changed; R1 is shown at the nominal corners only
       (design notes)
   * - N7
     - a large tissue signal below 1 kHz moves out's mean: the pseudo-resistors' cancellation
       (F5) was shown at 1 kHz only
     - high
     - the wide mode keeps its element (R22) and prints its tone figures; the spike mode is the
       fix for interference (T1, N12)
     - lfp bench of the datasheet's configuration (outside CI); tones_wide and tones_spike
     - wide mode +86 mV at ff_hot, -17.6 mV at tt (settled, element method); spike mode 1.49 mV at
       most (tones_spike)
   * - N8
     - a supply step reaches out (psrr covers only 1 kHz small signal)
     - medium
     - none needed so far
     - supply_step bench of the datasheet's configuration, 50 mV in 1 us (outside CI)
     - out moves 2.0 / 2.0 / 3.1 mV at its peak, about 20 uV at the input
   * - T1
     - tones near the servo's corner are rectified into out's level: at ff_hot 1 mV at 50 Hz
       moved out's mean +35 mV and 2.5 mV at 100 Hz +86 mV
     - medium
     - spike mode with a linear R_hp for recordings with interference; wide mode kept as it is
       (R22), its tone figures printed
     - tones_spike rows spike_tone_shift, spike_tone_range and spike_tone_gain; tones_wide rows
       wide_tone_50hz and wide_tone_100hz (printed without a limit)
     - signoff run: spike mode, out's mean moves 0.48 / 0.48 / 1.49 mV against 5. Wide mode: -3.44 / -4.45 / +34.53 mV
       at 50 Hz and -17.6 / -20.0 / +86.34 mV at 100 Hz, printed
   * - T2
     - nothing below f_low is rejected at tt and ss_cold: a 5 mV, 10 Hz tone swings out by
       +-0.5 V, and spikes riding its peaks lose 4-7 dB
     - medium
     - spike mode, f_low 100-250 Hz
     - tones_spike rows spike_tone_range and spike_tone_gain; spike_f_low
     - signoff run: out stays within 0.161 V of vref against 0.3, and the spikes' gain changes by
       0.12 dB at most against 1; spike_f_low 151 / 145 / 164 Hz
   * - T3
     - a wake during a field potential stores it as DC, and out leaves its range for 25 ms or more
       at tt
     - medium
     - spike mode, whose servo time constant is about 1 ms
     - wakeup_spike bench, rows spike_wakeup, spike_wakeup_noise and spike_ready_tau
     - signoff run: spike_wakeup 150.5 us and spike_ready_tau 0.98-1.08 ms at every corner (met);
       spike_wakeup_noise 5.56 / 7.04 / 6.31 mV against 5 (open, N13)
   * - T4
     - the channel loads vref while recording: about 195 nA per channel from R_m's replica, 12 uA
       for 64 channels
     - medium
     - the replica runs only while fs_m is high, switched in the source of its mirror's output
       device
     - own row vref_record (power bench, ivref_record_na); wakeup at every corner
     - 8.5e-5 / 6.9e-6 / 0.0035 nA against 10 (194.5 / 190.4 / 196.6 nA with the replica always
       on); wakeup_us 150.51 us at every corner
   * - T5
     - A1's drawing is about three times its devices' area (117 x 274 um), and its pair's drains
       are routed differently
     - low
     - compact redraw near 100 x 100 um, both drains routed alike, the end dummies held off
     - juramp_ota area figure; extracted d1/d2 and inp/inn capacitances
     - not done: the next issue's, A1's redraw
   * - T6
     - the design notes were a history ordered by the work, with figures that later changes made
       stale
     - low
     - notes by block, each failure a short note with its cause and fix
     - reread of the design notes
     - the notes are ordered by block (A1, A2, the pseudo-resistor and servo, the spike mode's
       element, the settle network and sequencer, bias, layout, model, logic); superseded figures
       are gone. The command benches open with one line on what they measure, their steps
       described beside the code
   * - R18
     - one weak-inversion MOS as R_hp is no resistor at out's swing: linear only within +-U_T,
       about 20 mV of mean shift at 0.3 V
     - high
     - a chain of sixteen sections, each two lvt NMOS whose gates a PMOS follower holds V_b above
       their middle node, so each conducts i_f tanh(v / 2U_T)
     - own rows hp_linearity (hp bench, the element alone) and spike_dc_walk
     - signoff run: hp_linearity 3.3 / 4.2 / 6.9 % against 10, met. spike_dc_walk 5.17 / 27.1 /
       2.97 mV against +-1, and 0.03 to 19.5 mV over 30 tt samples: not met (N11)
   * - R19
     - spike-mode f_low leaves 100-250 Hz: R = n U_T / I is off by n, and an lvt diode replica at
       picoamperes cannot saturate at ff_hot
     - high
     - R_hp = 16 x 2U_T / i_f against a replica loop that holds the replica saturated (lvt PMOS
       diode and mirror above vref); i_ref 1.8 nA divided from the bias line by units of one size
     - own row spike_f_low at every corner, and over 30 mismatch samples in the final signoff run;
       fault_hp_slip (the T-switch on the wrong polarity)
     - signoff run: 158 / 145 / 177 Hz, 121-185 Hz over 30 tt samples, and 114-224 Hz at the
       four crossings (make crossings) against 100-250: met; fault_hp_slip caught (0.14 Hz)
   * - R20
     - spike mode is not in place when ready rises if the replica starts from zero in power-down
     - high
     - the element is biased in both modes, so only the T-switch follows hp_on; in power-down its
       replica loop stays closed on a sink from the element's own reference (N15)
     - own row spike_ready_tau (wakeup_spike bench: the 100 uV step after ready decays with a
       time constant between 0.64 and 1.59 ms)
     - signoff run: 1.04 / 1.06 / 0.96 ms against 0.64-1.59 ms: met
   * - R21
     - hp changed while recording: a spike-to-wide change during a 5 mV, 10 Hz tone leaves out up
       to 0.57 V off for seconds (tt) to minutes (ss_cold)
     - high
     - the sequencer takes hp through a two-flop synchroniser; a change in RECORD drops ready,
       walks back to SETTLE one switch a cycle and re-runs SETTLE, RELEASE and SOFT
     - seq bench cases (row seq_bench, tb/juramp_seq_tb.sv) and tests/cases/seq_cosim_smoke.sp in
       d_cosim; own row hp_change (hp_change bench, the channel with the sequencer in d_cosim)
     - seq 0 failures over 6747 checks, 0 unknowns over 8421 (``signoff sim signoff/juramp.toml
       seq --corner tt``); hp_change 0.38 mV at tt against 5
   * - R22
     - no series stack meets the wide-mode tone rows and the existing rows together
     - medium
     - wide mode's element kept; its tone figures printed; spike mode for interference
     - tones_wide rows at every corner (as T1); leak_drop and the gmin rows unchanged
     - tone figures as T1; the element's rest offset in tones_wide 0.179 / 0.422 / 0.756 mV
       against leak_drop's 2 mV
   * - N9
     - the spike mode's chain is an RC line: its current lags by about omega R C_total / 6, which
       peaked the gain near 1 kHz (+1.8 dB) and cut spike-mode f_high to 6.8 kHz at ff_hot
     - high
     - a 34 fF MIM from out to n12, three quarters down the chain, whose remaining sections filter
       the lead above a few kHz
     - own rows spike_f_high and spike_gain (ac_spike bench)
     - f_high 15.0 / 16.1 / 13.1 kHz against 10 kHz, gain 40.52 / 39.63 / 41.48 dB against 38: met
   * - N10
     - the replica loop's noise reached every section's gate: spike-mode noise 6.78 uVrms at
       ff_hot against 6
     - high
     - more replica units (sixteen devices, four follower copies) and followers of one size
     - own row spike_noise (noise_spike bench)
     - 4.90 / 4.49 / 5.73 uVrms against 6: met
   * - N11
     - the spike mode's element rectifies a fast large swing: under 0.3 V at 1 kHz its mean
       current equals a -3.6 / -9.3 / -0.8 mV offset, and its dc I-V has an even part of -1.5 % at
       +-0.3 V (tt)
     - high
     - none yet: a longer follower source, followers ten times wider, an ideal follower source and
       an n-well junction on m were tried, and the cause is not isolated
     - own row spike_dc_walk (dcwalk_spike bench), pending
     - 5.17 / 27.1 / 2.97 mV at tt / ss_cold / ff_hot against +-1 (signoff run): open. The tones
       that spike mode is for (10-100 Hz, out 0.16 V or less) move out's mean by 0.53 mV at tt and
       ss_cold (tones_spike)
   * - N12
     - in spike mode R_eq stayed across R_hp and at ff_hot is only 5.6 times it, so its
       rectification reached out: 2.5 mV at 100 Hz moved out's mean by 6.26 mV
     - medium
     - a transmission gate joins out to R_eq's out side only in wide mode, and an NMOS holds that
       node at vref in spike mode; R_eq's junctions on s are unchanged (reviewed first, N14)
     - own row spike_tone_shift (tones_spike bench)
     - 1.37 mV at ff_hot against 5 (was 6.26), spikes' gain change 0.10 dB (was 0.61)
   * - N13
     - the spike mode's frozen-noise estimate is twice the wide mode's: R_hp's thermal noise
       integrated on C_I reaches the electrode's charge in SOFT
     - medium
     - none yet: SETTLE resets s 60 us before S3 opens, so the estimate from 1 Hz is pessimistic,
       but no estimate of the noise since the reset is built
     - own row spike_wakeup_noise (wakeup_spike bench), pending
     - 5.52 / 5.33 / 6.47 mV at tt / ss_cold / ff_hot against 5 (signoff run): open
   * - N14
     - review of the R_eq switch, by hand analysis: spike-mode f_low falls about 15 % at ff_hot
       without R_eq's conductance, toward the low end of 100-250 Hz with passives high and
       mismatch; the spike-mode offset grows to (1 + R_hp / R_eq) V_os2; hp_on's timing needs the
       sequencer's flop
     - low
     - f_low kept as built (145-177 Hz at the corners, 121-185 Hz over 30 tt samples); the offset is
       a datasheet figure; hp_on is a flop output of juramp_seq, checked by the seq bench. Found
       sound: leakage into the switched node in wide mode, the gate's and clamp's off leakage, the
       charge injection in SETTLE, R_eq's well, power-down
     - spike_f_low, spike_f_low_mismatch, offset_spike, seq_bench
     - 177 Hz at ff_hot, 121-185 Hz in mismatch; spike offset -2.0 mV at ff_hot
   * - N15
     - after seconds of power-down R_hp's held line drooped, ipd reached microamperes and the spike
       wake missed
     - high
     - replica loop closed on an always-running reference; smaller followers
     - wakeup_long, wakeup_spike_long, ipd_long
     - 150.5 us at every corner; ipd 50.7 nA
   * - N16
     - power-down sink at 0.62 to 0.72 of i_ref at 70 C; the spike wake after 10 s misses
     - high
     - open: a resize held the wake but broke .op convergence, reverted
     - spike_wakeup_long_hot (signoff sim wakeup_spike_long)
     - 856 / 1131 / 993 us at tt 1.7 V, ss 1.7 V, ss 1.9 V: unmet
   * - model
     - the real-number model's gain drifts from the transistors, or a wiring slip in the channel
       (a second C_f unit in parallel) goes unseen
     - high
     - the model takes its parameters from block runs at each corner, and C_f from the design's
       geometry, not from the channel's netlist
     - locked row model_gain (command bench model, benches/model.py); tests/test_model.py (tone
       fit, gain error in both orders, the model's gain, 2 x C_f and both corners in Icarus);
       fault_wiring_slip
     - gain_err_db 0.038 / 0.035 / 0.021 dB against 0.5: met; the fault is caught by model_gain
   * - model, long records
     - the model's wake-up or a long record with a field potential misbehaves
     - medium
     - make model-record (10 s of spikes over 1.5 mV of field potential), make model-wake (50
       wake cycles driven by rtl/juramp_seq.sv); tests/test_model_records.py
     - doc/model.md, run by hand at each corner's parameters
     - both pass at every corner with that corner's parameters: spike gain 40.22 / 39.31 /
       41.21 dB over 209 spikes, no clipped sample; worst wake error 1.83 / 1.43 / 2.49 mV
       over 50 wakes
   * - logic, states
     - a state's length, the order of the switches or ready's timing is wrong
     - high
     - the sequencer's state code is its output vector
     - locked row seq_bench (command bench seq, tb/juramp_seq_tb.sv in Icarus with the model):
       every state's length for fs_count 0, 1, 80 and 255, one switch change per step, ready
       with RECORD and the model's out within 5 mV then; tests/test_seq_bench.py;
       fault_ready_early
     - 0 failures of 740 checks: met; ready one cycle early gives 61 failures, caught
   * - logic, reset
     - an output unknown after reset
     - high
     - asynchronous clear of every flop by rst_n and pd
     - locked row seq_reset (tb/juramp_seq_reset_tb.sv in Icarus, with and without a clock edge)
     - 0 unknowns over 7218 checks: met
   * - logic, layout
     - the sequencer does not close timing or route cleanly in the kit's stock flow
     - high
     - flow/ (ORFS sky130hd, slow and fast Liberty, 5 % derate, pd and rst_n bounded by a 20 ns
       maximum delay)
     - locked rows flow_violations, flow_setup, flow_hold (command bench flow, flow/figures.py,
       tests/test_flow_figures.py)
     - 0 violations; setup slack 19.0 ns, hold slack 0.103 ns: met
