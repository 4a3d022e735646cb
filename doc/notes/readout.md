# Calibration readout: kickback, logic-supply ripple and slow holds

## Symptom

In the first channel the two holds (0.12 pF) faced the StrongARM through a static preamplifier on `vddl`, and the clamp, the hold switches, their inverters and their wells sat on `vddl`. In the typical `cal` run each strobe pulled the held readings down by up to 270 mV, the I hold came back 9 mV lower after every strobe, and 50 mV of 10 MHz ripple on `vddl` moved the tracked detector output by about 25 mV. The readout took far more than its 0.1 dB share of the imbalance budget.

## Cause

A hold that is small against the comparator's input capacitance keeps only part of its charge through a strobe. A PMOS with its well on `vddl` is a varactor and a leakage path to the logic supply, and an on switch whose gate swings to `vddl` follows that supply with its channel resistance.

## Design

The squarer's bases sit on emitter followers with 20 kohm in their bases and 216 fF across each, which hold them against the output common mode below about 100 MHz and look like 20 kohm at 9.5 GHz, and the replica's base sits at their midpoint (see the note "Readout settling after a trim step"). The detector output `x` is read through a track buffer that both holds share, so its offset is the same for the I and the Q reading and drops out of the comparison. The buffer is a PMOS source follower (gate on `x`) followed by a PMOS diode of the same size at the same current, which drops the level back to that of `x` with a gain of 0.96 to 0.97. Every PMOS of the readout sits in its own well (tied to its source) or in a well on `vdd`. The buffer's current source and sink, the readout bias and the hold buffers' source line take their gate lines from `nq`, a copy of the reference diode's current that no signal reaches.

Each hold is 1 pF of cap_cmim behind an `sg13_hv_nmos` switch. The switch gate swings between `vss` and `vdd` from a latch and an inverter on `vdd`, and `hold_i` and `hold_q` only pull the latch down, so `vddl` reaches no node of the signal path. The inverter's pull-down is weak on purpose: the gate falls in about 2 ns, so most of the channel charge returns to `tr`, whose 0.5 pF and low impedance make the pedestal (about 10 mV) the same on both holds within 0.3 mV.

Each hold drives an `sg13_lv_pmos` source follower of 120 um2 at 80 uA in its own well, whose output (`rd_i`, `rd_q`) is what the comparator sees. The followers' sources are long `sg13_hv_pmos` devices at low overdrive, so that their current mismatch moves the outputs by little.

The comparator's preamplifier is an `sg13_lv_nmos` pair of 300 um2 a side on `vdd`, because the buffered readings lie between 0.9 and 1.8 V (the design range; at the strobes of the clean-clone run on 6865c25 the highest input was 1.49 V, in tt sample 1). Its tail current comes from the detector (`nbias`), and PMOS diodes and mirrors (30u/2u) fold each side into a 38 kohm resistor to `vss`, which sets the StrongARM's input level near 0.85 V with a gain of 10 to 13. Each diode carries a bleed of about 3 uA, so that neither turns off at full overdrive (see the note "Comparator preamplifier remembering an overdrive"). The StrongARM and its latch are unchanged on `vddl`.

| Pin | Cell | Function |
|---|---|---|
| `rd_i`, `rd_q` | `det` out, `cmp` in | buffered held readings |
| `nbias` | `det` out, `cmp` in | gate line of the preamplifier's 40 uA tail |

## Offsets

The comparison adds both hold buffers and the preamplifier in full. From the kit's mismatch parameters the buffer pair gives 0.28 mV sigma, the preamplifier pair (300 um2 a side) 0.32 mV, its load mirrors (60 um2 each since the overdrive fix, 240 um2 before) about 0.3 mV and the buffer current sources about 0.1 mV. With the load resistors this came to about 0.5 mV sigma, or 1.5 mV at 3 sigma, against 1.8 mV for 0.04 dB on a 0.5 V reading. The smaller mirrors and the bleed devices raise it to about 0.55 mV (1.65 mV at 3 sigma), an estimate that no mismatch run of the new preamplifier has checked yet.

Three mismatch samples of the `cmp` bench at tt (nine comparators, preamplifier and StrongARM alone) gave offsets of 0.19 mV in seven and 0.56 mV in two, read in ramp steps of 0.375 mV. Three mismatch samples of the `det` bench at tt gave `buffer_offset_mv` of 0.62, 0.26 and 0.33 mV for the two hold buffers. These are too few samples for a sigma, and the whole path over mismatch is judged by `cal` over its five samples, which was not run here.

## Detector reading over mismatch

The same three `det` samples read 537, 446 and 238 mV for the 80 mV tone. In the third, `x` rests at 0.13 V instead of 0.33 V, so the subtracting mirror (`xn2`) is close to triode, which most likely makes it take more current as `x` rises and compresses the reading. The rest current at `x` is only 25 uA of the squarer's 200 uA, which the npn13G2 area mismatch of the squarer against its replica can take away. Raising the rest level lifts every level of the readout by the same amount and leaves no room for the preamplifier pair at 2.3 V, so it needs a new level plan (a smaller reading resistor with more squarer current, or a lower buffer level). It is not changed yet.

## Failures met on the way

- A hv NMOS follower after the PMOS follower (to bring the level back down) has its body on `vss`, so the track buffer's gain was 0.78 and the held reading lost a fifth of its size. The PMOS diode in its own well replaced it.
- With 40 uA in the hold followers and the preamplifier's input capacitance on `rd`, a held node kept moving for 30 ns after its switch opened, because the follower's gate-source capacitance (about as large as the hold) couples the slow output back into the hold. The followers now run at 80 uA and settle in about 10 ns.
- With 100 uA in the track buffer the Q hold was still 4.3 mV short of its final value one clock after a 1.6 dB trial step (0.035 dB). The track buffer now runs at 300 uA in each branch.
- The first folded preamplifier (200 um2 pair, 60 um2 load mirrors) gave offsets of 0.19 to 1.12 mV in six comparators over two mismatch samples of the `cmp` bench at tt, about 0.6 mV sigma before the hold buffers are added. The pair and the mirrors were enlarged to the sizes above.
- A fast switch edge sent the channel charge to whichever side had the lower impedance at that moment. The I hold (opened while the Q hold was still connected to `tr`) and the Q hold then ended about 4 mV apart after their switches opened on the same level. The slow gate edge and the capacitor on `tr` removed the difference.

## Figures

`det` bench (schematic, `signoff sim`): an 80 mV peak differential tone behind 40 ohm a side, 50 mV of 10 MHz ripple on `vddl` behind 1 nH, a 1.6 dB step of the tone while the Q hold holds, one clock of tracking, two strobes, a step back down that the Q hold tracks for one clock while the I hold holds, then three more strobes. `reading_mv` is the held reading before the step, `settle_db` compares the Q hold after one clock with the I hold, which tracked the step for 87 ns, `droop_mv` is the largest move of a held node from the first strobe (I) or from 35 ns after its last hold (Q) to the end of the run, and the ripple figures are half the spread of 2 ns averages over one ripple period.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `reading_mv` | 484.9 | 685.7 | 373.2 |
| `stepped_mv` | 698.9 | 892.4 | 521.3 |
| `buffer_gain` | 0.997 | 0.997 | 0.996 |
| `settle_db` | 0.0024 | 0.0281 | 0.0010 |
| `kick_mv` | 0.19 | 0.31 | 0.34 |
| `droop_mv` | 0.18 | 0.19 | 0.43 |
| `buffer_offset_mv` | 0.018 | 0.081 | 0.033 |
| `ripple_tracked_mv` | 0.001 | 0.006 | 0.0004 |
| `ripple_hold_mv` | 0.001 | 0.007 | 0.0004 |
| `rest_x_v`, `top_x_v` | 0.333, 0.839 | 0.306, 1.021 | 0.350, 0.741 |
| `rest_hold_v` | 0.363 | 0.331 | 0.386 |
| `rest_rd_v`, `top_rd_v` | 0.891, 1.375 | 0.894, 1.578 | 0.869, 1.241 |
| `idet_ma` | 1.55 | 1.18 | 1.91 |

The held reading is about 4% smaller than the reading at `x` (506 mV at tt), because the track buffer's gain is below 1 and its current source has a finite output resistance. The `settle_db` figure at slow_cold (1.9 mV on 686 mV) compares the Q hold after one clock of tracking with the I hold 12 ns after its own switch opened, and it leaves little of the 0.03 dB settling line for the RF path. Which of the two holds was still moving was not resolved, and with the 200 um2 preamplifier pair the same figure was 0.004 dB, so the larger pair's capacitance on `rd` slows the holds at slow_cold. The bench draws 1.55 mA from `vdd` at tt (detector and preamplifier), against 0.63 mA for the detector before, most of the increase in the track buffer (600 uA) and the two hold buffers (80 uA each).

`cmp` bench (schematic): offset and delay with the inputs ramped by 0.375 mV a strobe at 1.0, 1.35 and 1.75 V, each behind 1 kohm. Without mismatch the offset is that of the circuit alone. The table below is from the preamplifier with 60u/4u loads; the figures after the overdrive fix are in the note "Comparator preamplifier remembering an overdrive".

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `offset_mv` | 0.19 | 0 | 0.19 |
| `hysteresis_mv` | 0.25 | 0.62 | 0.24 |
| `delay_ns` | 1.88 | 2.89 | 1.64 |
| `ipre_ua` | 90.7 | 70.5 | 108.3 |
| `pre_level_v` | 0.88 | 0.75 | 0.95 |

The offsets are one step of the ramp (0.19 mV) or less. The delay is from the strobe's rising edge to the decision's mid level. `ipre_ua` is the preamplifier's current from `vdd` with its share of the bench's bias diode.

`cal` (schematic, the whole channel with its logic, `signoff sim`):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `trim_code` | 7 | 8 | 6 |
| `imbalance_db` | 0.081 | 0.337 | 0.237 |
| `untrimmed_imbalance_db` | 0.331 | 0.337 | 1.061 |
| `cal_time_ns` | 373.7 | 373.8 | 373.7 |
| `min_reading_mv` | 515.5 | 442.6 | 550.7 |
| `kick_mv` | 0.24 | 0.53 | 0.38 |
| `hold_drift_mv` | 1.01 | 0.10 | 0.83 |
| `ripple_mv` | 20.1 | 23.5 | 7.4 |
| `settle_db` | 0.77 | 1.87 | 0.25 |
| `drive_imbalance_db` | -0.14 | 0.55 | -0.87 |

The `ripple_mv` line is taken on `tr` before the I hold and follows the detector's input. The `det` bench puts the same ripple on `vddl` with a clean tone and finds under 0.01 mV on `tr` and on the holds, so the ripple in `cal` reaches the detector through the RF path (the DAC switch gates on `vddl`), not through the readout. The `settle_db` line is likewise the move of `tr` over the 5 ns before a Q hold. At slow_cold the first Q reading (trial code 8, two clocks after the switch to state 4) was 385 mV and the reading at code 9 was 491 mV, far more apart than one trim step, so the level was still rising at the first Q hold. That decision came out the same, because the settled code 8 reading also lies below the I reading. The track buffer follows `x` within a few nanoseconds in the `det` bench, so this settling lies ahead of the detector.

In the typical run the held I reading rose by 1.0 mV over the four strobes (533.2, 533.8, 534.1 and 534.3 mV), which is 0.016 dB against the 0.015 dB line for kickback and hold droop, and at fast_hot it moved by 0.8 mV (0.013 dB). The held I node follows each fast swing of the Q path (up to 350 mV on `tr` within 5 ns at the switch to state 4 and at trim steps) by up to 40 mV and then returns over some tens of nanoseconds, so the first strobe, 60 ns after the switch to state 4, still sees it 1 mV low. The most likely path is the common source of the preamplifier pair, which follows `rd_q` and couples into `rd_i` through the pair's gate capacitance, and from `rd_i` into the hold through the buffer's gate capacitance. A larger hold, or a preamplifier tail held by a capacitor, reduces it. Neither is made yet.
