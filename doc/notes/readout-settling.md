# Readout settling after a trim step

## Symptom

In `cal` the tracked detector output `tr` still moved by 0.92 dB (tt), 2.57 dB (slow_cold) and 0.58 dB (fast_hot) over the 5 ns before a Q hold, against 0.03 dB in the readout budget. Over the five mismatch samples at tt the last decision of sample 5, at code 9, went the wrong way on a 2 mV difference between the held readings, and the imbalance after trim was 0.689 dB.

The detector change marked kept below was made and run on a branch of its own and is not in `cells/det.sp`. It loads the channel output and costs 0.75 dB of level at every state, which moves the average gain towards its limit and the detector reading towards its 300 mV, and it was not run at slow_cold or fast_hot. It also did not mend the sample that failed, whose decision was lost in the comparator.

## Design run

The figures below come from a scratch design run around `channel_core` (schematic cells, the extracted modulator, one ngspice thread, trap with 10 ps steps and reltol 3e-3 as in `cal`). Its control lines come from sources through the kit buffers and follow the loop's sequence: state 0 at trim 8, the I hold at 80 ns, state 4 with `trim_half` low at 105 ns, then Q holds of one clock with the strobe in their second half, and trial codes 8, 4, 6 and 7 (the path of the typical `cal` run). The settling figure is the one that `cal` prints, the move of `tr` over the 5 ns before each Q hold in dB of the reading above its rest level.

## Attribution

| Suspect | Seen at tt (first cell) | Share |
|---|---|---|
| trim switching | on the step from 8 to 4 the Q gate line dips by 15 mV for about 5 ns, because the top segment leaves before the lower fingers arrive; the output tone falls 1.4 dB below its final level at 5 ns and is within 0.002 dB of it from 20 ns | small, the RF level has settled before the hold |
| output common mode into the detector | the Q DAC's current runs through the modulator loads, so a 1.6 dB step moves the common mode of `rfout` by 90 mV within 4 ns; the squarer bases are AC coupled (120 fF) and held by 10 kohm, a high pass of about 3 ns, and rise by 34 mV together | dominant |
| detector recovery | the squarer current follows the base common mode exponentially, so `x` leaps from 0.85 to 1.45 V, falls to 0.51 V and comes back with the 3 ns of the base network; `tr` follows | dominant, through the item above |
| track buffer | the leap of `ts` kicks `pbias` through the drain-gate capacitance of the 240 um current source, by 4.3 mV, and `pbias` (10u/1u diode at 25 uA, about 1.6 pF) recovers with about 12 ns, so the buffer's offset is still 1.6 mV off at the hold | second, once the kick is small |
| hold pedestal | both holds lose 7 to 10 mV at the switch; at equal levels of `tr` the I and Q pedestals differ by 0.1 to 0.4 mV | small |

The settling figure before each Q hold of the first cell was 0.005, 0.78, 0.90 and 0.45 dB, so the three trim steps dominate and the switch to state 4 (two clocks before its hold) does not.

## Attempts

Each line is one change to the detector, run in the design run above at tt unless named otherwise. The settling figures are those before the Q holds at codes 8, 4, 6 and 7. The output level is the tone's amplitude between `rfout_p` and `rfout_n` in state 4 at code 8, and the I reading is `tr` above its rest level at the I hold.

| Change | Settling, dB | Output level | I reading | Result |
|---|---|---|---|---|
| first cell (10 kohm base bias) | 0.005, 0.78, 0.90, 0.45 | 82.2 mV | 450 mV | the common-mode step swings the squarer |
| 2 kohm base bias | 0.001, 0.10, 0.17, 0.09 | 81.4 mV | 476 mV | the kick falls five times, `tr` still creeps |
| 0.9 kohm base bias | 0.001, 0.05, 0.11, 0.06 | 80.1 mV | 457 mV | |
| 0.9 kohm, and the replica coupled to the output common mode by 60 fF from each side | 0.000, 0.011, 0.060, 0.034 | 75.4 mV | 392 mV | kept |
| as kept, `pbias` diode and its sink at four times the width and current | 0.003, 0.067, 0.036, 0.021 | 75.4 mV | 392 mV | the larger sink loads `nr`, and the first step gets worse |
| as kept, hold buffers at 160 uA | 0.000, 0.018, 0.061, 0.035 | 75.4 mV | 392 mV | no change, so the hold buffers do not set the figure |
| the same at slow_cold | 0.006, 0.013, 0.082, 0.044 | | 334 mV | |
| as kept, track buffer source at 120u/0.5u | 0.003, 0.031, 0.057, 0.032 | 75.4 mV | | the shorter source carries more current and lifts `tr` 52 mV above `x` at rest |
| the same without the 0.34 pF on `pbias` | 0.003, 0.069, 0.041, 0.024 | 75.4 mV | | `pbias` follows `nr` faster and the first step gets worse |

The replica takes the same common-mode step as each squarer device, so the subtracted rest current follows it and only the reading itself is scaled by the base step. The two 60 fF capacitors load each output with about 60 fF, and with the lower base bias they cost 0.75 dB of output level at tt against the first cell. Every state loses the same, so the imbalance and the rms errors do not move, but the average gain and the detector reading do.

## What is left

With the common-mode kick removed, the settling figure is set by the track buffer. A change of `x` moves `nr` through the drain-gate capacitance of `xn2` and `xtk`, `nr` moves the `pbias` sink, and `pbias` (a 10u/1u diode at 25 uA with about 1.6 pF on it) returns with about 12 ns. At the step from code 4 to 6 the track source's current was still 4.7 uA below its rest value 24 ns after the step (current probes in a copy of the cell), which holds `tr` about 1.6 mV away from `x`. A cascode on the track source, or a `pbias` line that does not hang on `nr`, would remove it. Neither is made.

## Calibration with the kept detector

`cal` at tt and over its five fixed-seed mismatch samples (`signoff sim`, schematic with the extracted modulator):

| Run | `trim_code` | `settle_db` | `imbalance_db` | `min_reading_mv` | `hold_drift_mv` |
|---|---|---|---|---|---|
| tt | 7 | 0.060 | 0.059 | 372.7 | 0.61 |
| sample 1 | 6 | 0.055 | 0.038 | 326.4 | 0.63 |
| sample 2 | 7 | 0.058 | 0.079 | 443.2 | 0.61 |
| sample 3 | 7 | 0.061 | 0.206 | 310.4 | 0.73 |
| sample 4 | 7 | 0.058 | 0.107 | 528.2 | 0.68 |
| sample 5 | 8 | 0.098 | 0.689 | 277.8 | 0.19 |

Before the change the same samples gave 0.42, 0.09, 0.21, 0.10 and 0.689 dB, and `settle_db` was 0.92 dB at tt. Sample 1 now ends one code higher and within 0.04 dB. Sample 5 still ends at code 8. Its held readings at the last strobe (code 9) were 281.69 mV for I and 277.76 mV for Q, so the Q reading was the smaller by 3.9 mV (0.12 dB) and the bit should have been kept, but the comparison cleared it.

A rerun of the same sample with the comparator's nodes saved (the `cal` deck of sample 5 with more vectors written, so the same draws) shows where it is lost. Half a nanosecond before each strobe:

| Strobe | Code | `hi` - `hq` | `rd_i` - `rd_q` | `pre_p` - `pre_n` | Decision |
|---|---|---|---|---|---|
| rest | | 0 | -0.45 mV | 7.2 mV | |
| 1 | 8 | 44.7 mV | 43.3 mV | -445 mV | I larger |
| 2 | 12 | -144.1 mV | -143.9 mV | 1238 mV | Q larger |
| 3 | 10 | -43.7 mV | -45.0 mV | 1062 mV | Q larger |
| 4 | 9 | 3.9 mV | 2.6 mV | 252 mV | Q larger, wrong |

The hold buffers take 1.3 mV off the difference, which leaves I larger by 2.6 mV. The preamplifier, whose gain near balance is about 16, should then give about -41 mV, and it gives +252 mV. It has not recovered from the two comparisons before, which drove it hard towards Q, most likely by starving the diode load of one side (60u/4u pairs, whose currents were not saved), and 50 ns between strobes is not enough for it to return. The `cmp` bench ramps its inputs by 0.375 mV a strobe, so it never overdrives the preamplifier and cannot show this memory. The fix belongs in the comparator: a load that cannot starve (a resistor beside each diode, or a clamp between the outputs), or an equaliser across `pre_p` and `pre_n` while the Q hold tracks. Neither is made yet, and the settling of the detector is not what loses this sample.

The readings fell with the output level. At tt the smaller reading is 373 mV against the 300 mV of the specification's detector reading row, and sample 5 reads 278 mV. That row is judged at the corners and not over samples, and `cal` at slow_cold and fast_hot was not run with this detector.

The bias is unchanged, and `startup`, `stability` and `power` at tt, slow_cold and fast_hot (`signoff sim`, schematic) gave a settling time of 0.71 to 0.79 us on the fast ramp and 0 on the slow one, a smallest phase margin of 59.1 deg (fast_hot), and 42.7 mW at tt (27.7 mW at slow_cold and 60.9 mW at fast_hot, where the power row does not apply).
