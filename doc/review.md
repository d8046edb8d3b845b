# juramp — the project's review table

One line for each finding R1–R11 of the design review of the plan ("juramp — design review of the
plan"), saying where the project covers it and what the run showed, or why it is still open. Figures
are from `signoff run signoff/juramp.toml` on the schematic (ngspice 45, the kit's models) at the
three corners of the lock (tt; ss_cold: ss, 1.7 V, 0 C; ff_hot: ff, 1.9 V, 70 C), unless a line says
otherwise; the current figures are in README.md's results table. The cases of the second review are
in doc/design_review.rst.

| id | finding | covered by | what it showed / status |
|---|---|---|---|
| R1 | ngspice's gmin, not the circuit, sets S and X | `[spice] options` gmin=1e-17 (1e-15 was not enough at ss_cold); offset bench and wakeup bench rerun the .op with gmin=1e-18 and print `gmin_shift_mv` / `wakeup_gmin_shift_mv`; own rows gmin_offset, gmin_wakeup (limit ±0.5 mV) | out moves -0.024 mV tt, 0.0000 mV ff_hot: met; **+1.04 mV at ss_cold: open**. There out's DC level rests on ~1e-18 A through ~590 Tohm, and ngspice's .op (reltol 1e-3) stops within ~1 mV; the figure moved between -1.35 and +1.04 mV over unrelated design changes, and a tighter reltol loses convergence in ss_cold mismatch samples (doc/design-notes.md). Listed in signoff/pending |
| R2 | leakage × pseudo-resistance moves the output level | every junction on S and X at zero bias when off: T-switches with the touching lvt PMOS's well on the middle node, middle node to vref, and S2's half-size dummy in the same well (cells/juramp_settle.spice); pseudo-resistor wells on out (cells/juramp_pseudores.spice); offset bench prints out - S (`drop_mv`) at every corner; own row leak_drop (±2 mV) | out - S = 0.016 mV tt, -0.67 mV ss_cold, 0.013 mV ff_hot: met (at ss_cold within the ~1 mV that the .op resolves there, R1) |
| R3 | ibias has no path in power-down | cells/juramp_bias.spice: series NMOS switch opens the reference diode, NMOS clamps ibias to vss, lines park at their rails; power bench keeps the 0.5 uA sink on and prints `ibias_pd_v`; own row ibias_pd (-0.1 V … 1.7 V) | ibias sits at -0.4 mV in power-down at every corner; ipd 3.8 nA at ff_hot (limit 100, plan 30), nearly all of it through the vref pin, after the control inverters went to L = 0.5 um (they leaked 54 nA) |
| R4 | S2 opened one clock after S1 freezes the unfollowed kick | the sequencer's RELEASE state of 16 cycles (rtl/juramp_seq.sv); wakeup bench at every corner | wakeup_us 130.5 us at every corner (fs_count = 100); fixed residual -0.07 mV tt, +0.41 ss_cold, -0.35 ff_hot after S2's dummy and the longer SETTLE (it was -3.67 mV at ss_cold: SETTLE too short there, doc/design-notes.md). The datasheet's wake-up plot (doc/wakeup_tt.png) shows the steps |
| R5 | fast-settle too short at ss_cold | BIAS state of 12 cycles with P1, P2 closed; S1 = 470 kohm of res_high_po with T-switches (R_fs·C_I = 7.0 us typical, 5.3–9.0 us by hand over the kit's res/cap corners) | wake-up met at ss_cold (130.5 us); pm_settle 81–112 deg. SETTLE was lengthened to 100 cycles because the servo's slow mode (~20 us) at ss_cold had not settled in 60. R_fs·C_I per corner: 5.3–9.0 us by hand from the kit's sheet values; the settle loop's 1/(2π·fc_settle) from the stab bench reads 8.5 / 9.3 / 6.9 us at tt / ss_cold / ff_hot (datasheet) |
| R6 | the wake-up figure can't tell a channel that never wakes | benches/measure/wake.py: wakeup_us = max(fs_c's fall, out's last exit from V_DC ± 5 mV) - pd's fall, no figure unless fs_c falls and a 100 uV tissue step after the window moves out by 30 dB; tests/test_measure_wake.py covers a dead channel | the step gives 39.2–40.8 dB at every corner. The planted settle-network fault that should be caught by it is not built yet (signoff/pending) |
| R7 | f_high budgeted at the wrong corner | ac bench at ff_hot | f_high 25.7 kHz at ff_hot (limit 10 kHz, plan 20 kHz): met, after A1 became a single-stage OTA with ~3 uA per side (it was 11.1 kHz) |
| R8 | A1's unity-follower loop unchecked | stab bench, loop follow (Tian's method at A1's output, fast-settle state) | pm_follow 77.7 deg tt, 67.4 ss_cold, 76.4 ff_hot: met. A1's mirror pole-zero doublet (~0.3 MHz) sits above the follower's ~0.13 MHz crossover but not at 3x A1's GBW: the plan's budget for A1 alone is not met |
| R9 | noise sampled when S2 opens | wakeup bench: .noise of the RELEASE state, rms noise across the electrode capacitance times the gain, printed as `wakeup_noise_est_mvrms` (an estimate: ngspice's devices are silent in a transient) | 2.1 mVrms tt, 1.5 ss_cold, 3.1 ff_hot: **over the 1 mVrms budget**; the second review's case 1 turns it into own row wakeup_noise (6.4 / 5.0 / 9.6 mV against 5), listed in signoff/pending |
| R10 | pd through the synchroniser alone | rtl/juramp_seq.sv: pd and rst_n clear every register asynchronously; tests/cases/seq_cosim_clkstop.sp (run by tests/test_seq_cosim.py) stops the clock, raises pd and checks that every output is OFF within 5.5 ns | met in d_cosim (Verilator). The locked seq bench and the Icarus reset test are not built yet (signoff/pending) |
| R11 | input pairs and pseudo-resistor on the wrong threshold flavour | input pairs pfet_01v8_lvt (A1, A2), pseudo-resistor standard pfet_01v8 1/1; ac and noise at ss_cold, f_low at ff_hot | gain 39.2 dB, f_high 27.4 kHz and noise 4.39 uVrms at ss_cold; f_low 4.0 Hz at ff_hot (limit 300): met |
