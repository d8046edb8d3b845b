juramp — design review
======================

Every finding of the reviews of the plan and of the first cut, with its failing case, its
severity, what was done, and the run that covers it. The reviews are those of "juramp — design
review of the plan": R1–R11 on the plan, the second review's two cases on the plan, F1–F9 on the
first cut, R12–R17 on the revised plan; N1–N3 were found while building the second cut. Unless a
row says otherwise, figures are tt / ss_cold / ff_hot from ``signoff run signoff/juramp.toml``
with the main amplifier extracted from its layout and every other block on the schematic
(ngspice 45, the kit's models). Severity: high breaks a binding row or the channel's function in
silicon, medium breaks a design target or a robustness figure, low costs margin or clarity.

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
     - -0.009 / -0.33 / -0.0001 mV in both benches: met (the first cut's +1.04 mV at ss_cold was
       the .op's tolerance, not the circuit)
   * - R2
     - leakage into S times R_eq moves the output level
     - high
     - every junction on S and X at zero bias when off (T-switches, middle nodes to vref, S3's well
       on vref); pseudo-resistor wells on its middle node with a large out-side junction
     - own row leak_drop (out - S within 2 mV, offset bench)
     - 0.18 / 0.42 / 0.75 mV: met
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
     - residual within 1.6 mV of V_DC at every corner; the wakeup row and wakeup_noise hold it
   * - R5
     - fast-settle too short at ss_cold
     - high
     - BIAS with everything parked; S1 as kit poly R_fs in a T-switch; SETTLE re-derived at
       ss_cold (fs_count 80, design notes)
     - wakeup and pm_settle at every corner
     - wakeup 150.5 us at every corner; pm_settle 89 / 111 / 79 deg
   * - R6
     - the wake-up figure can't tell a channel that never wakes
     - high
     - wakeup_us = max(fs_m's fall, out's last exit from V_DC +- 5 mV) - pd's fall, no figure
       unless fs_m falls and a 100 uV tissue step then moves out by 30 dB
     - tests/test_measure_wake.py (dead channel, missing edge); fault_settle_slip
     - the step gives 40 dB at every corner; the fault is caught by wakeup_noise
   * - R7
     - f_high budgeted at the wrong corner
     - medium
     - A1's GBW set at ff_hot
     - ac bench; ota_ol bench's gbw_hz
     - f_high 22.7 / 25.3 / 19.6 kHz (limit 10 kHz, plan 20 kHz: 2 % short at ff_hot)
   * - R8
     - A1's unity-follower loop unchecked
     - high
     - the follower loop closes through X behind S2 and the electrode, so it crosses near
       0.1 MHz, below the mirror poles
     - locked row pm_follow (stab); juramp_ota's ota_pm on the extracted A1 alone
     - pm_follow 71.7 / 59.1 / 71.3 deg (design 60: 0.9 deg short at ss_cold); ota_pm 89-96 deg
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
     - tests/cases/seq_cosim_clkstop.sp in d_cosim (tests/test_seq_cosim.py)
     - every output in OFF within the bridge delay: met; the locked seq bench and Icarus reset
       test are not built yet (signoff/pending)
   * - R11
     - input pairs and pseudo-resistor on the wrong threshold flavour
     - high
     - lvt input pairs, standard-Vt pseudo-resistor
     - ac and noise at ss_cold, f_low at ff_hot
     - gain 39.7 dB and noise 4.29 uVrms at ss_cold; f_low 34 Hz at ff_hot: met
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
     - -5.2 / -193 / -0.05 mV per fA into S, -0.0002 / -0.007 / -0.000002 into X. At ss_cold a
       femtoampere into S moves out by 0.2 V: the channel relies on the summing node's leakage
       staying in the attoamperes at 0 C, which the kit cannot show (no gate leakage). Open as a
       datasheet figure, not gated
   * - F2
     - the supply reaches out at 0 dB (pair wells on vdd)
     - high
     - A1's pair wells on its tail
     - own row psrr (input-referred, 1 kHz)
     - 75.2 / 69.7 / 68.2 dB against 60: met
   * - F3
     - A1 was not the specified current-mirror OTA and had no swing
     - high
     - current-mirror OTA with degenerated mirrors and cascoded outputs (cells/juramp_ota.spice)
     - own rows aol (vref +- 0.3 V) and thd (0.3 V at 1 kHz)
     - aol 74.2 / 73.0 / 72.5 dB; thd 0.08 / 0.08 / 0.29 %: met
   * - F4
     - the wake-up bound holds only without noise
     - high
     - SOFT state: S2 opens into R_m across C_f (tau_m 7.2-10.2 us), then S3 opens
     - own rows wakeup_noise (every corner) and wakeup_noise_mismatch; fault_settle_slip
     - 3.08 / 3.42 / 6.01 mV: missed at ff_hot (signoff/pending); 2.95-3.19 mV over 10 tt samples
   * - F5
     - the pseudo-resistors rectify
     - high
     - wells on the middle node, one shared well, asymmetric drain junctions
     - own rows pr_symmetry (element bench), dc_walk (20 ms of a 0.3 V tone)
     - symmetry 1.58 / 1.23 / 2.34 (limit 3): met; dc_walk -1.81 / -1.15 / +0.03 mV against
       +-1: missed at tt and ss_cold (signoff/pending)
   * - F6
     - A2 is the largest noise source
     - medium
     - not fixed here; the next issue takes A2's share toward the stretch row
     - noise bench, per-device summary (design notes)
     - noise 4.77 / 4.29 / 5.59 uVrms against 6: met; stretch 4 not met
   * - F7
     - numbers in cell comments were wrong
     - low
     - every cell's comments reread; numbers kept only where a run in the design notes gives them
     - reading of cells/*.spice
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
     - coupling 1.79 / 1.80 / 1.62 fF against 5; gain 40.7 / 39.7 / 41.7 dB: met
   * - R13
     - the current-mirror OTA's follower margin and headroom
     - high
     - no switched compensation: the follower crosses near 0.1 MHz through X; degeneration of
       three units under each NMOS, two above each PMOS, for 1.7 V
     - pm_follow, aol, thd; aol at ff and 1.7 V, 70 C (crossings)
     - pm_follow 59.1 deg at ss_cold (row 45, design 60); aol at least 72.5 dB over the swing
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
     - 150.5 us at every corner; pm_soft 67.7 / 71.2 / 63.3 deg
   * - R16
     - the noise budget contradicted its rows
     - medium
     - budget re-derived; A1 measured at 3.1-3.9 uVrms
     - noise at every corner and crossing
     - 5.59 uVrms at ff_hot, over the 5.0 target, inside the row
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
     - one ss_cold mismatch sample's operating point falls back to ngspice's transient op,
       0.85 V off
     - medium
     - open
     - own row offset_corners (30 samples at ss_cold and ff_hot)
     - 29 of 30 samples at ss_cold within 1.5 mV; ff_hot within 1.7 mV (signoff/pending)
