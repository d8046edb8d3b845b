# juramp — neural-recording channel for SKY130

juramp is a hard-macro analog front-end channel for a wearable multi-electrode recording chip, on
SKY130 at 1.8 V (1.7–1.9 V, 0–70 °C). One channel is a capacitive-feedback bio-amplifier whose
input capacitor is the electrode itself (78.5 pF), with a gain of C_el/C_f ≈ 112 (41 dB), an
input-referred noise target under 6 uVrms from 300 Hz to 10 kHz, and a bounded wake-up from
power-down between recording windows, sequenced by on-chip logic.

**What sets it apart:** its low-frequency suppression is an *active servo* — a Miller integrator
through a tera-ohm pseudo-resistor holds the output's DC level at the reference with a corner far
below the band — and the servo's seconds-long time constant is cut to a **sequenced, bounded
wake-up**: a T-switched poly resistor R_fs shorts the pseudo-resistor (τ = R_fs·C_I ≈ 7 us as drawn) while the
main amplifier runs as a unity follower, a release phase lets the follower absorb the switch's
kick, and a soft phase lets the electrode node go through R_m across C_f (τ_m 8.8–11.2 us), so that
the noise frozen on the electrode when the last switch opens is that of a 10 us window, not of the
follower's whole band: 150.5 us from power-down release to recording, where the servo alone would
take seconds to minutes (τ_m and the wake-up time from the wakeup bench of `signoff run
signoff/juramp.toml`, A1 extracted, the rest schematic). Every switch junction that touches the tera-ohm nodes is held at zero bias
(T-switches with their wells on a middle node tied to vref, S3's well on vref), so the switches add
no junction leakage there at rest. Other leakage into the summing node still moves the output
level: at ss_cold 1 fA would move it by about 0.19 V (offset bench), and the kit's models carry no
gate leakage to show what silicon supplies.

## Block diagram

```
 tissue (vref + v_sig)        electrode (bench)                 ┌──── C_f (MIM) ───┐
   o──── 5 kΩ ──── 78.5 pF ──────────── el ──┬── X ─────────────┤                  │
                                             │             ┌────┴─ R_f (pseudo) ───┤
                                             │   ┌──────┐  │  ┌── S3: R_m (SOFT) ──┤
                                             └──-┤ A1   ├──┴──┴── out ──┬── 2 pF (bench)
                                           vi ──+┤ OTA  │               │
                                             │   └──────┘               │
                          ┌──── C_I (MIM) ───┤                          │
                          │   ┌──────┐       │                          │
                     S ───┴──-┤ A2   ├───────┘ vi                       │
                     │  vref─+┤opamp │                                  │
                     └── R_eq (pseudo) ─────────────────────────────────┘
 S1: out–S via R_fs (fs_r)   S2: out–X (fs_c)   S3: out–X via R_m (fs_m)   P1: out–vref, P2: vi–vref (park)

 juramp_seq (clk 1 MHz, rst_n, pd, fs_count) → en, park, fs_r, fs_c, fs_m, ready:
 OFF → BIAS (8 cycles) → SETTLE (fs_count) → RELEASE (4) → SOFT (56) → RECORD
```

| file | block |
|---|---|
| cells/juramp_ota.spice | A1, current-mirror OTA: lvt PMOS pair with its wells on the tail, degenerated weak-inversion NMOS mirrors, a degenerated lvt PMOS mirror, cascoded outputs |
| layout/juramp_ota.py | A1's layout (klayout.db): common-centroid pair with dummies, interdigitated mirrors and degeneration, guard rings; `make layout` writes build/gds/juramp_ota.gds |
| cells/juramp_opamp.spice | A2, two-stage Miller integrator op-amp, degenerated mirror, power-down clamp |
| cells/juramp_pseudores.spice | pseudo-resistor: two diode-connected standard-Vt PMOS back to back in one well on their middle node, with the kit's n-well diode |
| cells/juramp_bias.spice | bias lines from the 0.5 uA reference, power-down switches |
| cells/juramp_settle.spice | fast-settle, soft and park switches (S1, S2 T-switches; S3 = R_m from a replica; P1, P2) |
| cells/ps2nw_diode.spice | the kit's n-well diode model, wrapped (the kit's combined models lack it) |
| cells/juramp_channel.spice | the top: the leaves, C_f and C_I (cap_mim_m3_1), stability probes |
| rtl/juramp_seq.sv | the wake-up sequencer (synthesisable SystemVerilog), rtl/juramp_seq_cosim.sv its d_cosim wrapper |
| benches/ | the ngspice benches, one per figure group; benches/measure/ the scripts that turn runs into figures |
| signoff/ | juramp.toml (the channel, every locked row), juramp_ota.toml (A1 drawn: DRC, LVS, its extracted phase margin), their locked limits, and the pending list |

The datasheet is doc/datasheet.md; design failures and their fixes are in doc/design-notes.md; the
design review's findings, and the runs that cover them, are in doc/design_review.rst; the
crossings' results are in doc/crossings.md.

## Results

All figures below come from simulation in ngspice 45 on the kit's models, with the main amplifier
A1 extracted from its layout (C only) and every other block on the schematic (junction areas and
estimated wire loads). The corners are the lock's: tt (1.8 V, 27 °C), ss_cold (ss, 1.7 V, 0 °C, res/cap high), ff_hot (ff, 1.9 V, 70 °C,
res/cap low). Rows not met yet, and every part of the specification not built yet, are listed in
signoff/pending, which `make test` prints.

<!-- results:begin -->
Generated by doc/results.py from `signoff run signoff/juramp.toml` (figures at each corner; rows with samples give the worst sample, or mean -/+ 3 sigma where the row says so; — means no figure yet).

| row | limit | tt | ss_cold | ff_hot | unit | from |
|---|---|---|---|---|---|---|
| gain | ≥ 38 | 40.61 | 39.66 | 41.61 | dB | A1 extracted, rest schematic |
| noise | ≤ 6 | 5.008 | 4.499 | 5.87 | uVrms | A1 extracted, rest schematic |
| f_low | ≤ 300 | 0.2588 | 0.005737 | 33.39 | Hz | A1 extracted, rest schematic |
| f_high | ≥ 10000 | 1.413e+04 | 1.566e+04 | 1.221e+04 | Hz | A1 extracted, rest schematic |
| offset | ≥ -15 … ≤ 15 | -0.8179 … 1.451 | — | — | mV | A1 extracted, rest schematic |
| wakeup | ≤ 200 | 150.5 | 150.5 | 150.5 | us | A1 extracted, rest schematic |
| idd | ≤ 16 | 12.73 | — | — | uA | A1 extracted, rest schematic |
| ipd | ≤ 100 | — | — | 4.929 | nA | A1 extracted, rest schematic |
| noise_stretch | ≤ 4 (stretch) | 5.008 | 4.499 | 5.87 | uVrms | A1 extracted, rest schematic |
| function_tt | ≥ 38 | 40.24 | — | — | dB | A1 extracted, rest schematic |
| function | ≥ 38 | 40.24 | 39.26 | 41.19 | dB | A1 extracted, rest schematic |
| pm_main | ≥ 45 | 91.91 | 91.47 | 92.41 | deg | A1 extracted, rest schematic |
| pm_follow | ≥ 45 | 72.78 | 67.68 | 69.22 | deg | A1 extracted, rest schematic |
| pm_opamp | ≥ 45 | 82.39 | 87.31 | 54.51 | deg | A1 extracted, rest schematic |
| pm_servo | ≥ 45 | 101.4 | 102.6 | 100.2 | deg | A1 extracted, rest schematic |
| pm_settle | ≥ 45 | 83.09 | 103.8 | 72.06 | deg | A1 extracted, rest schematic |
| model_gain | ≤ 0.5 | — | — | — | dB | not measured |
| seq_bench | ≤ 0 | — | — | — |  | not measured |
| seq_reset | ≤ 0 | — | — | — |  | not measured |
| flow_violations | ≤ 0 | — | — | — |  | not measured |
| flow_setup | ≥ 0 | — | — | — | ns | not measured |
| flow_hold | ≥ 0 | — | — | — | ns | not measured |
| gmin_offset | ≥ -0.5 … ≤ 0.5 | -0.009531 | -0.3314 | -9.583e-05 | mV | A1 extracted, rest schematic |
| gmin_wakeup | ≥ -0.5 … ≤ 0.5 | -0.009531 | -0.3314 | -9.584e-05 | mV | A1 extracted, rest schematic |
| leak_drop | ≥ -2 … ≤ 2 | 0.1807 | 0.4246 | 0.7572 | mV | A1 extracted, rest schematic |
| ibias_pd | ≥ -0.1 … ≤ 1.7 | -0.0004074 | -0.0004528 | -0.0003863 | V | A1 extracted, rest schematic |
| wakeup_noise | ≤ 5 | 2.659 | 2.228 | 3.307 | mV | A1 extracted, rest schematic |
| pd_vref | ≤ 10 | 4.116 | 3.618 | 3.344 | nA | A1 extracted, rest schematic |
| pm_soft | ≥ 45 | 63.35 | 66.55 | 59.85 | deg | A1 extracted, rest schematic |
| pr_symmetry | ≤ 3 | 1.417 | 1.017 | 2.233 |  | A1 extracted, rest schematic |
| pr_coupling | ≤ 5 | 2.222 | 2.27 | 1.99 | fF | A1 extracted, rest schematic |
| dc_walk | ≥ -1 … ≤ 1 | -0.3618 | 0.27 | 0.0927 | mV | A1 extracted, rest schematic |
| wakeup_budget | ≤ 180 | 150.5 | 150.5 | 150.5 | us | A1 extracted, rest schematic |
| wakeup_mismatch | ≤ 200 | 150.5 … 150.5 | — | — | us | A1 extracted, rest schematic |
| wakeup_noise_mismatch | ≤ 5 | 2.581 … 2.734 | — | — | mV | A1 extracted, rest schematic |
| offset_corners | ≥ -15 … ≤ 15 | — | -0.535 … 1.734 | -0.2734 … 2.015 | mV | A1 extracted, rest schematic |
| psrr | ≥ 60 | 78.64 | 70.98 | 66.66 | dB | A1 extracted, rest schematic |
| thd | ≤ 1 | 0.07359 | 0.07032 | 0.265 | % | A1 extracted, rest schematic |
| aol | ≥ 60 | 72.45 | 72.85 | 70.43 | dB | A1 extracted, rest schematic |
<!-- results:end -->

## Running it

The project needs the machine's EDA tools (ngspice 45 with d_cosim, Verilator, Yosys, KLayout's
Python module for the layout, Magic and Netgen for signoff's extraction and LVS), the SKY130
kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and **`signoff`, the machine's sign-off
command**, which runs the benches at every corner and judges each figure against the locked
specification. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that
failed is on the pending list.

- The channel's main job at typical — the sequencer (in ngspice's d_cosim, through Verilator) wakes
  the channel from power-down, then it records a spike train through the electrode; prints the
  wake-up time, its residual and sampled-noise estimate, and the spike gain:

      make typical

  It exits non-zero while a row that it prints is missed (signoff/pending lists them).

- Everything CI runs — builds the sequencer and A1's layout, lints and synthesises the sequencer,
  runs the project's tests (measurement scripts, the sequencer in d_cosim), prints signoff/pending,
  then `signoff run` on each configuration in signoff/:

      make test

Both install the Python packages they use (`make setup`) and build what they need on a fresh
machine. `make corners` runs the whole sign-off with every passed item printed. `make crossings`
runs each block's shortest bench once at the four crossings of the specification's ranges (outside
CI, about 15 minutes on 8 cores) and writes doc/crossings.md.
