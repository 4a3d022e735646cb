# Readout settling after a trim step

## Symptom

In `cal` the tracked detector output `tr` still moved by 0.92 dB (tt), 2.57 dB (slow_cold) and 0.58 dB (fast_hot) over the 5 ns before a Q hold, against 0.03 dB in the readout budget. Over the five mismatch samples at tt the last decision of sample 5, at code 9, went the wrong way on a 2 mV difference between the held readings, and the imbalance after trim was 0.689 dB.

The earlier detector change marked kept in the table of earlier attempts was made and run on a branch of its own and is not in `cells/det.sp`. It loads the channel output and costs 0.75 dB of level at every state, which moves the average gain towards its limit and the detector reading towards its 300 mV, and it was not run at slow_cold or fast_hot. It also did not mend the sample that failed, whose decision was lost in the comparator.

## Cause

Each trim step changes the Q DAC's current in the modulator loads, so the common mode of `rfout` moves by about 90 mV within 4 ns and then creeps for another 10 ns. With the squarer bases held by 10 kohm, the common-mode current through the 120 fF coupling capacitors left a few millivolts on the bases, and the squarer turns every millivolt of common mode at its bases into 70 to 90 mV at `x` (its current of 200 to 250 uA over VT, times the 9 kohm reading resistor). Even the last 0.1 mV of that tail, 20 ns after the step, kept `x` moving. The track buffer added its own tail, because its current source and sink hung on `nr`, which `x` kicks through `xn2`.

## Fix

The squarer bases sit on `npn13G2` emitter followers (`xfp`, `xfn`, 100 uA each) instead of the 10 kohm resistors, so their common-mode impedance below 100 MHz is about 1/gm, 260 ohm. A follower alone would be just as low at 9.5 GHz and load the output, so each has 20 kohm in its base (`xrgp`, `xrgn`) and 216 fF from base to emitter (`xcfp`, `xcfn`). That sets its transit frequency near 3 GHz, above which the base sees the 20 kohm through the capacitor. The follower base line `vf` comes from a matching follower (`xqd1`) on a diode at the squarer's density (`xqd2`), so each squarer device carries about the reference's 100 uA, as under the 10 kohm bias. The followers' collectors hang on `vc`, 4.3 kohm below `vdd`, which keeps their VCE under 1.5 V at 2.7 V. With 3.3 kohm the `vce` bench found 1.505 V on `xfp` and `xfn` at slow_cold and 2.7 V (1.424 V at fast_hot), so the resistor was lengthened to 4.3 kohm, after which the followers read 1.365 V and the largest VCE of the run was 1.423 V; at 2.3 V and -40 C the collector then sits about 0.4 V below the follower's base, which leaves its base-collector junction far from conduction in the cold.

The replica's base sits at the midpoint of two 10 kohm resistors from the squarer bases (`xrmp`, `xrmn`). Its DC level then follows the followers and not `vb`, so the offsets of the followers against their reference move the squarer's current, and with it the reading's scale, but not the rest level of `x`.

The track buffer's sink (`xtk`), the readout bias sink (`xnb`) and the hold-buffer bias sink (`xnf`) hang on a line of their own, `nq`, fed from a copy of the reference diode's current (`xqm`, `xqmc`, `xpq`), which no signal reaches. The replica line `pr` is no longer quiet, because the replica now takes the bases' common mode. The `pbias` diode and its sink run at 100 uA instead of 25 uA, so `pbias` returns within a few nanoseconds after `ts` kicks it.

The ports are unchanged. The cell draws about 0.7 mA more from `vdd` (followers, their base line, the quiet line and the faster `pbias`), and `power` at tt reads 44.4 mW, against 42.7 mW in the run recorded at the end of this note.

## Design runs of the fix

The channel run follows the design run of the earlier attempts (below), shortened to state 4 from the start at trim 8 with `hold_i` high, and Q holds at 25, 75, 125 and 175 ns after trial codes 8, 4, 6 and 7 set at 0, 50, 100 and 150 ns. The first hold follows the tone's start and is not a trim step. The replay runs the `det` cell alone (with `cmp` on its outputs) and drives `inp` and `inn` with the voltages of `rfout_p` and `rfout_n` recorded in the channel run of the old cell, so a change inside the detector can be judged in a tenth of the time. With the old cell the replay gives the channel run's figures within 0.005 dB. A replay does not see a change of the load on the output, so the output level comes from channel runs (tone amplitude between `rfout_p` and `rfout_n` over 30 to 40 ns, state 4, code 8).

Attribution at tt (settling figures before the holds after codes 4, 6 and 7, in dB):

| Run | `tr` | `x` |
|---|---|---|
| channel run, old cell | 0.751, 0.914, 0.438 | 0.398, 0.423, 0.208 |
| replay, old cell | 0.756, 0.913, 0.437 | 0.401, 0.423, 0.208 |
| replay, old cell, output common mode held at its start value | 0.023, 0.056, 0.028 | 0.012, 0.025, 0.013 |

The common mode accounts for all but a few hundredths of a decibel, and of the rest about half lies in `x` and half in the track buffer.

| Change (replay at tt unless named) | `tr` settling, dB | Reading at code 8 | Result |
|---|---|---|---|
| quiet line `nq` for `xtk`, `xnb` and `xnf`, `pbias` at 100 uA | 1.593, 0.544, 0.248 | 457 mV | `x` is faster with `xtk` off `nr` and swings further at the first step |
| the same with the output common mode held | 0.024, 0.001, 0.001 | | the track buffer no longer adds a tail |
| followers with ideal current sources, replica on a follower of its own | 0.030, 0.003, 0.000 | 690 mV | works, but each `npn13G2` instance carries 10% of area mismatch, so a replica follower of its own would move the rest level of `x` by over 100 mV per sigma |
| followers, replica on the midpoint, `nq` fed from the replica line | 0.050, 0.008, 0.004 | 528 mV | the replica now sees the bases' common mode and moves `nq` and `pbias` |
| the same with `nq` from an ideal quiet source | 0.023, 0.003, 0.002 | 604 mV | |
| the same without the 0.34 pF on `pbias` | 0.022, 0.003, 0.001 | | no gain, the capacitor stays |
| the same with the track source at 120u/0.5u | 0.017, 0.003, 0.002 | | little gain, not kept |
| real current sources, follower reference diode of area 6 | 0.018, 0.000, 0.000 | 375 mV | bases 5.6 mV below the old level, channel run: output level 78.18 mV against 82.30 mV (-0.45 dB) |
| area 5 | 0.017, 0.000, 0.000 | 438 mV | |
| 37 fF from base to emitter of each follower | 0.016, 0.000, 0.000 | 379 mV | channel run: 81.11 mV (-0.13 dB) |
| 96 fF | 0.012, 0.001, 0.001 | 374 mV | channel run: 81.47 mV (-0.09 dB) |
| 96 fF, 40 kohm in the follower bases | | | channel run: 81.34 mV, no gain |
| 216 fF | 0.003, 0.002, 0.001 | 371 mV | channel run: 81.62 mV (-0.07 dB) |
| 216 fF, reference diode of area 4 | 0.001, 0.003, 0.001 | 448 mV | channel run: 81.60 mV (-0.07 dB), kept |

Without the capacitor the follower, whose transit frequency at 100 uA lies far above 9.5 GHz, loads each base with about 1/gm at 9.5 GHz through its base node's own capacitance, and the output loses 0.45 dB. The capacitor lowers the follower's transit frequency, so the output sees the 20 kohm instead. With the reference diode of area 5 the readings fell by about a fifth against the old cell, because the base network takes some of the swing. Area 4 raises the squarer's current by a quarter and brings them back to within 3% (448 against 456 mV in the replay at tt). The rest level of `x` rises with it.

At slow_cold the channel run with 216 fF and area 5 gave 0.042, 0.002 and 0.002 dB (`tr`) and 298 mV at code 8. Replays on the outputs of that run gave 0.932, 1.595 and 0.727 dB and 365 mV for the old cell, and 0.027, 0.003 and 0.002 dB and 354 mV for the kept cell.

## Design run of the earlier attempts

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

## Earlier attempts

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

## Calibration with the fix

`cal` on commit a2e0f4b (`signoff sim ... cal --corner C --samples 0`, schematic with the extracted modulator), whose follower collector resistor was still 3.3 kohm:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `trim_code` | 7 | 8 | 5 |
| `settle_db` | 0.022 | 0.053 | 0.011 |
| `imbalance_db` | 0.059 | 0.329 | 0.206 |
| `untrimmed_imbalance_db` | 0.354 | 0.329 | 1.084 |
| `min_reading_mv` | 416.6 | 373.4 | 427.4 |
| `kick_mv` | 0.24 | 0.18 | 0.36 |
| `hold_drift_mv` | 0.08 | 0.004 | 0.13 |
| `ripple_mv` | 0.22 | 0.50 | 0.009 |

`cal` at slow_cold on commit e77d3ba (4.3 kohm) gives `trim_code` 8, `settle_db` 0.058, `imbalance_db` 0.329 and `min_reading_mv` 371.3, and at tt `trim_code` 7, `settle_db` 0.019, `imbalance_db` 0.059 and `min_reading_mv` 413.1, so the longer resistor changes little. fast_hot was not rerun on that commit.

The settling figure before each Q hold, from the same runs:

| Corner | Trial codes | Settling, dB |
|---|---|---|
| tt | 8, 4, 6, 7 | 0.002, 0.022, 0.008, 0.003 |
| slow_cold | 8, 12, 10, 9 | 0.001, 0.053, 0.018, 0.011 |
| fast_hot | 8, 4, 6, 5 | 0.006, 0.009, 0.005, 0.012 |

Before the fix the largest figures were 0.92 dB (tt), 2.57 dB (slow_cold) and 0.58 dB (fast_hot). In every run the trim code agrees with the sign of every held difference.

The base network costs a little output level. `states` at tt (`--samples 0`, schematic) gives `avg_gain_db` of 0.857 against 0.929 before the change (at commit a79df85), and the other figures of that run (`imbalance_db` 0.059, `rms_phase_deg` 2.794, `rms_gain_db` 0.508, `rms_phase_wide_deg` 3.476) moved by under 0.002. The channel run at tt puts the tone 0.07 dB lower (81.60 against 82.30 mV).

The `det` bench at tt (`--samples 0`, schematic, same commit) gives, against the figures in the note "Calibration readout: kickback, logic-supply ripple and slow holds":

| Figure | Old cell | New cell |
|---|---|---|
| `reading_mv` | 484.9 | 469.2 |
| `stepped_mv` | 698.9 | 673.4 |
| `buffer_gain` | 0.997 | 0.997 |
| `settle_db` | 0.0024 | 0.0027 |
| `kick_mv` | 0.19 | 0.21 |
| `buffer_offset_mv` | 0.018 | 0.010 |
| `droop_mv` | 0.18 | 0.17 |
| `ripple_tracked_mv`, `ripple_hold_mv` | 0.001, 0.001 | 0.004, 0.005 |
| `rest_x_v`, `top_x_v` | 0.333, 0.839 | 0.368, 0.856 |
| `idet_ma` | 1.55 | 2.29 |

The `det` bench was not run at slow_cold or fast_hot with the new cell.

`startup`, `stability` and `power` at tt, slow_cold and fast_hot (`--samples 0`, schematic) on the same commit give settling times of 0.71 to 0.79 us on the fast ramp and 0 on the slow one, a smallest phase margin of 59.1 deg (fast_hot), and 44.4 mW at tt (28.8 mW at slow_cold and 63.5 mW at fast_hot, where the power row does not apply). The bias cell is unchanged, and `startup` and `stability` do not contain the detector.

## What is left

The settling line is met at tt and fast_hot but not at slow_cold, where the first trial step (code 8 to 12, up by 1.6 dB) leaves 0.053 dB (`cal` on commit a2e0f4b; 0.057 dB in the clean-clone run on 6865c25, with the DAC extracted, where the five samples at tt read 0.011 to 0.044 dB). There `tr` rises by about 180 mV within 10 ns, overshoots its final level by about 3 mV at 258 ns and is still falling at the hold (263.8 ns). The channel run at slow_cold on the same path (8, 12, 10, 9) gives 0.006, 0.016, 0.012 and 0.006 dB with the same readings (537 mV at code 12), and its `tr` overshoots by only 1 mV. The extra in `cal` therefore comes from what the channel run leaves out (the switch from state 0 two clocks earlier, the 10 MHz ripple on `vddl`, the logic's own edges), and it has not been separated. Replays of `cal`'s own outputs (`rfout_p` and `rfout_n` saved in a copy of the `cal` deck), with and without their common mode, would separate the RF level from the detector.

The new cell adds nine `npn13G2` instances. Their area mismatch moves the squarer's current and with it the scale of the reading (the replica follows the bases, so the rest level of `x` does not move with them), and the quiet line's current moves the track buffer's offset by the same amount for both holds. No mismatch samples of `cal` or `det` were run with the new cell.

## Calibration with the earlier detector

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
