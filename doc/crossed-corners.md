# Crossed corners

The locked corners pair slow devices with the low supply and the cold end, and fast devices with the high supply and the hot end. The specification's ranges (vdd 2.3 to 2.7 V with vddl 1.08 to 1.32 V, -40 to 85 C) and the kit's separate MOS, HBT, resistor and capacitor corners also allow the crossings below. They are defined in `corners/crossed.toml`, which includes the project configuration, so every bench and cell is the same as in CI.

| Corner | MOS | HBT | Resistors and capacitors | vdd | vddl | Temperature |
|---|---|---|---|---|---|---|
| `ss_cold_high` | ss | wcs | wcs | 2.7 V | 1.32 V | -40 C |
| `ff_hot_low` | ff | bcs | bcs | 2.3 V | 1.08 V | 85 C |
| `ff_passives_wcs` | ff | bcs | wcs | 2.5 V | 1.2 V | 27 C |
| `ss_passives_bcs` | ss | wcs | bcs | 2.5 V | 1.2 V | 27 C |

`make crossed` runs each block's shortest bench at the four crossings through `signoff sim corners/crossed.toml BENCH --corner ...`, one bench at a time with two runs at once, and keeps each bench's runs and log under `build/crossed/`. It is neither part of `make test` nor of CI. Mismatch samples are left out (`--samples 0`). A row's own sweep still applies, so `vce` runs at 2.7 V, `startup` with both supply ramps and `states` at -40 and 85 C at every crossing, and at 27 C as well at the two corners that sit there.

## Benches

| Block | Bench | One run at tt |
|---|---|---|
| `vm` | `vmgain` | 2 s |
| `bias` | `startup` (both ramps), `stability` | 16 s, 28 s |
| `buffer`, `qaf` | `budget` | 47 s |
| `lshift` and the npn13G2 biasing of every block | `vce` | 106 s |
| `det` | `det` | under a minute |
| `cmp` | `cmp` | under a minute |
| channel (rms phase, rms gain, average gain) | `states` | 124 s a temperature |
| `dac` and the Q trim | `trimstep` | 561 s |

## Results

`make crossed` was run twice on 2026-12-20. The first run (commit ef17631) found three failures, described under Failures, and is superseded. The second run started on commit 7550270, with the readout of buffered holds, the switch gate rail `vsw` and the extracted modulator. It ran one bench after the other while the DAC's dump cascodes were changed in the working tree: `vmgain`, `startup`, `stability`, `budget` and `vce` ran with the earlier dump cascodes, and `det`, `cmp`, `states` and `trimstep` with the cells of commit d6b0e4d, which are those of the release. The earlier cascodes differ only where the dummy doublets conducted at the low supply and 85 C, which none of the first five benches reaches at a crossing. Figures come from the schematic, with the modulator extracted, one run per corner at seed 1. A limit marked plan is a design target of the architecture or the modulator configuration, not a row of the specification.

| Block | Bench | Figure | Limit | ss_cold_high | ff_hot_low | ff_passives_wcs | ss_passives_bcs | Result |
|---|---|---|---|---|---|---|---|---|
| `vm` | `vmgain` | `gm_spread_pct` | at most 5 (plan) | 3.33 | 1.77 | 1.83 | 2.80 | pass |
| `vm` | `budget` | `compression_i_db` / `compression_q_db` at the corner's temperature | at most 0.4 (plan) | 0.85 / 0.76 | 0.28 / 0.38 | 0.71 / 0.64 | 0.32 / 0.41 | fails at ss_cold_high, ff_passives_wcs and ss_passives_bcs (Q) |
| `qaf` | `budget` | `drive_imbalance_db` | within 1.5 (plan) | +0.53 | -0.83 | +0.48 | -0.83 | pass |
| `bias` | `startup` | `settle_us`, 0.01 us ramp | at most 2 | 0.30 | 0.90 | 0.89 | 0.66 | pass |
| `bias` | `startup` | `settle_us`, 100 us ramp | at most 2 | 0 | 0 | 0 | 0 | pass |
| `bias` | `stability` | `phase_margin_deg`, five loops | at least 45 | 65.7 | 59.0 | 60.8 | 64.9 | pass |
| every npn13G2 | `vce` | `max_vce_v` at 2.7 V | at most 1.5 | 1.423 | 1.406 | 1.402 | 1.433 | pass |
| `det` | `det` | `reading_mv` | at least 300 | 695.9 | 368.5 | 598.7 | 372.6 | pass |
| `det` | `det` | `settle_db` | at most 0.03 (plan) | 0.0016 | 0.0052 | 0.0025 | 0.0030 | pass |
| `det` | `det` | `kick_mv` / `droop_mv` | at most 0.6 (plan) | 0.13 / 0.07 | 0.27 / 0.34 | 0.16 / 0.18 | 0.25 / 0.27 | pass |
| `det` | `det` | `ripple_hold_mv` | at most 0.6 (plan) | 0.0025 | 0.0007 | 0.0016 | 0.0008 | pass |
| `cmp` | `cmp` | `offset_mv`, worst of three input levels | see below | 0 | 1.87 | 0.19 | 0 | see below |
| `cmp` | `cmp` | `hysteresis_mv` | | 0.63 | 3.18 | 0.25 | 0.62 | see below |
| `dac` | `trimstep` | `switch_error_db` / `step_error_db` | at most 0.03 (plan) | 0.0052 / 0.0086 | 0.0062 / 0.0069 | 0.0030 / 0.0069 | 0.0109 / 0.0115 | pass |
| `dac` | `trimstep` | `gate_line_tau_ns` | at most 6 (plan) | 1.46 | 1.33 | 1.48 | 1.27 | pass |
| `dac` | `trimstep` | `trim_tau_ns` | at most 6 (plan) | 3.64 | 7.23 | 4.35 | 3.36 | fails at ff_hot_low |
| `dac` | `trimstep` | `dac_headroom_v` | above 0 (plan) | 0.117 | 0.063 | 0.104 | 0.101 | pass |
| `dac` | `trimstep` | `trim_span_db` | at least 6 | 6.32 | 6.22 | 6.37 | 6.12 | pass |
| `dac` | `trimstep` | `smallest_step_db` / `largest_step_db` | 0.35 to 0.46 (plan) | 0.406 / 0.439 | 0.376 / 0.437 | 0.414 / 0.440 | 0.380 / 0.429 | pass |
| `dac` | `trimstep` | `ripple_pp_pct` | at most 0.1 (plan) | 0.002 (state 0 only) | 0.048 | 0.0022 | 0.0014 | pass |
| channel | `states` | `rms_phase_deg`, -40 / 85 C | at most 7 | 3.53 / 4.00 | 2.32 / 2.75 | 3.14 / 3.42 | 2.73 / 3.28 | pass |
| channel | `states` | `rms_phase_deg`, 27 C | at most 7 | | | 3.15 | 3.12 | pass |
| channel | `states` | `rms_gain_db`, -40 / 85 C | at most 0.8 | 0.58 / 0.57 | 0.49 / 0.46 | 0.52 / 0.50 | 0.55 / 0.53 | pass |
| channel | `states` | `rms_gain_db`, 27 C | at most 0.8 | | | 0.50 | 0.53 | pass |
| channel | `states` | `avg_gain_db`, -40 / 85 C | at least -2 | -0.10 / -0.49 | +2.24 / +1.52 | +2.16 / +1.63 | +0.10 / -0.51 | pass |
| channel | `states` | `avg_gain_db`, 27 C | at least -2 | | | +1.88 | -0.28 | pass |
| channel | `states` | `imbalance_db` at the searched code, -40 / 85 C | at most 0.5 (plan) | 0.32 / 0.29 | 0.16 / 0.21 | 0.32 / 0.27 | 0.16 / 0.18 | pass |

The trim span is the specification's row on the model's figure. Here it is taken from the transistors, as the model would take it at that corner. The imbalance from `states` comes from its own trim search by short transients, not from the calibration loop that the locked imbalance row judges. The stretch row on `rms_phase_wide_deg` applies at tt alone, and at the crossings it reached 4.62 deg at ss_cold_high (85 C) against its 4 deg goal.

At ss_cold_high `trimstep` did not finish within its 30 minutes, while CI shared the cores, and was stopped by signoff before its last case (the ripple in state 2). Its figures in the table were read from the lines that its log had printed by then, and its trim span and steps were computed from the printed gain of each trim code.

The `cmp` bench ramps each comparator input across the other at 1.0, 1.35 and 1.75 V behind 1 kohm and prints the worst of the three. At ff_hot_low the 1.75 V level gives 1.87 mV of offset and 3.18 mV of hysteresis, because the preamplifier's pair loses its headroom at 2.3 V with its inputs that high; the other two levels give 0.37 mV and 0.13 mV. The detector's buffered readings at that corner lie between 0.86 and 1.22 V (`det`, `rest_rd` and `top_rd`), so the channel never puts the comparator at 1.75 V there, but the bench's worst figure is reported as it stands. These figures are of the comparator with 60u/4u preamplifier loads. With the present loads (30u/2u and a bleed, `doc/notes/comparator-overdrive.md`) the 1.75 V level at ff_hot_low gave 2.25 mV of offset and 3.93 mV of hysteresis in a run of the `cmp` bench through the crossed-corner configuration on commit 63d84bb (`doc/notes/comparator-range.md`); the table was not rerun.

## Failures

In the first run the modulator's gain per unit spread by more than 5% wherever the HBTs were at wcs (schematic, no wire loads), the detector's replica cascode exceeded 1.5 V for about 0.3 ns at each state switch at ff_hot_low and ff_passives_wcs, and the trim missed its span at ss_cold_high and its smallest step at ff_hot_low, both following the logic supply on the switch gates. In the second run the extracted modulator spreads by 3.33% at most, the new readout keeps every npn13G2 at or below 1.433 V, and the trim no longer follows `vddl`, since every switch gate now sits on `vsw`.

What still fails at the crossings is the modulator's compression at the calibration tone against the plan's 0.4 dB, worst at ss_cold_high (0.85 dB), as it does at every locked corner at -40 C (see the note on the modulator's compression), and the trim path's time constant at ff_hot_low (7.23 ns against the plan's 6 ns), whose trim step still settles to 0.007 dB within a clock.
