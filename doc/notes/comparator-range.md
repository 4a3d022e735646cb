# Comparator input range in the calibration loop

## Symptom

In a clean-clone CI run with the modulator's doublets split into units (commit f304492 on the comparator with 60u/4u loads), `cal` at slow_cold ended at trim code 12 with 1.30 dB of imbalance. Its second strobe, with the Q reading 124 mV above the I reading (515 against 391 mV above rest), was decided the wrong way. Two causes were possible: the preamplifier's memory of an overdrive (see the note "Comparator preamplifier remembering an overdrive"), or its input pair running out of headroom at 2.3 V, which the crossed corners had shown at a 1.75 V input level.

## Cause of the CI failure

The run was repeated on the schematic with the split modulator and the comparator before the overdrive fix (`cal`, slow_cold). It ended at code 12 with 1.298 dB, as in CI, with `wrong_decisions` at 1. At the second strobe the inputs were 1.259 V (`rd_i`) and 1.380 V (`rd_q`), but `pre_p - pre_n` was still -116 mV. While the Q hold tracks, `rd_q` follows the detector through each trim step, and 25 ns before that strobe it fell to the no-signal level, 407 mV below `rd_i`. The old preamplifier had not recovered from that swing when the strobe came. With the present comparator (30u/2u loads, 3 uA bleed) the same run ended at code 8 with 0.339 dB and decided every strobe right. The inputs at the strobes lay between 1.23 and 1.51 V, where the preamplifier keeps its full gain at slow_cold, so the input range did not cause the failure.

## Input levels

`cal` prints the comparator inputs (`rd_i`, `rd_q`) 0.5 ns before each strobe, the preamplifier output at the same instant, and counts the decisions that disagree with the sign of `rd_q - rd_i`.

| Figure | Meaning |
|---|---|
| `rest_input_v` | `rd_i` at the operating point before the tone |
| `low_input_v`, `high_input_v` | lowest and highest input at the four strobes |
| `peak_input_v` | highest input anywhere in the run |
| `wrong_decisions` | strobes decided against the sign of the held difference |

The hold buffers have a gain near 1, so an input lies at the rest level plus the held reading. A reading of 515 mV puts it at 1.38 V at slow_cold, and a reading 50% larger (0.78 V) at 1.65 V. Between strobes the tracked `rd_q` swings by up to about one reading in either direction, 25 to 27 ns ahead of the strobe, down to the no-signal level or up by as much. It then returns with a time constant of 3 to 4 ns. The Q hold is taken 12.4 ns ahead of each strobe, and its pedestal moves `rd_q` once more by some millivolts over the following 10 ns.

`cal`, schematic, `signoff sim signoff/mekvane.toml cal --corner ... --samples 0`, one run each (the whole-device modulator unless marked split, the present comparator unless marked old). The runs were made on commits f75ca35 (slow_cold) and ba37f8e (fast_hot), and the split ones on commit 34b4304, which takes `cells/vm.sp` and `layout/vm.py` from f304492, with commit 0b51cf6 adding the old comparator:

| Figure | slow_cold | slow_cold, split | slow_cold, split, old | fast_hot | tt, split |
|---|---|---|---|---|---|
| `trim_code` | 8 | 8 | 12 | 5 | 7 |
| `imbalance_db` | 0.328 | 0.339 | 1.298 | 0.206 | 0.069 |
| `wrong_decisions` | | | 1 | 0 | |
| `rest_input_v` | 0.867 | 0.867 | 0.867 | 0.905 | 0.890 |
| `low_input_v` | 1.236 | 1.229 | 1.229 | 1.308 | 1.188 |
| `high_input_v` | 1.390 | 1.380 | 1.510 | 1.463 | 1.365 |
| `peak_input_v` | 1.693 | 1.690 | 1.698 | 1.684 | 1.732 |
| held Q minus I at the four strobes (mV) | -26.3, +128.4, +77.7, +20.6 | -27.2, +123.5, +75.1, +18.8 | -27.2, +123.7, +254.1, +225.5 | +78.3, -77.7, +13.5, -31.9 | +33.2, -143.9, -68.3, -18.3 |
| swing of Q minus I ahead of strobes 2 to 4 (mV) | -406, +430, +219 | | -407, -113, +440 | -108, -288, +85 | |

The runs without a `wrong_decisions` figure were made before it was added, and their trim codes agree with the sign of every held difference. The old comparator kept bit 2 on its wrong second decision, so the search ended at code 12 although its last two strobes were decided right. At fast_hot the third strobe saw 12.1 mV at the comparator inputs with the preamplifier output at only +41.5 mV, because `rd_q` came from 288 mV below `rd_i` and crossed zero 11 ns before the strobe, and the preamplifier output crossed zero 2 ns before it.

## Over mismatch

`cal`, tt, schematic, split modulator, present comparator, `--samples 5` on commit 34b4304:

| Figure | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|
| `trim_code` | 6 | 7 | 7 | 6 | 7 |
| `imbalance_db` | 0.228 | 0.439 | 0.573 | 0.176 | 0.409 |
| `untrimmed_imbalance_db` | 0.608 | 0.012 | 0.127 | 1.041 | 0.023 |
| held Q minus I at the four strobes (mV) | +59.1, -112.0, -39.2, +9.4 | +22.4, -149.2, -76.6, -28.8 | -5.1, -142.1, -84.2, -47.8 | +60.8, -87.3, -26.2, +15.2 | +20.6, -166.0, -86.5, -31.9 |

`signoff sim` reports `imbalance_mismatch` missed, at 0.573 dB in sample 3. That sample misses the line because its first strobe was decided the wrong way. The tracked difference sat at +9.7 mV until the Q hold was taken 12 ns before the strobe, and the hold's pedestal then took `rd_q` down by 14 mV, to -4.1 mV at the strobe, still moving by 0.6 mV in the last 2 ns. The preamplifier had not followed this step, so the search went down from code 8 instead of up. In samples 2 and 5 every decision agrees with the held difference, and the 0.439 and 0.409 dB come from the readings themselves, which put Q 22 and 21 mV above I at code 8 where the small-signal balance is 0.012 and 0.023 dB. The nominal run at tt is in the table above.

## Preamplifier over its input range

The preamplifier's input pair (`sg13_lv_nmos`, 60u/5u) sits under diode loads on `vdd`. Its drains rest about one `sg13_hv_pmos` gate voltage below `vdd` (1.27 V at slow_cold, 1.37 V at ff_hot_low), so the pair leaves saturation once its inputs rise more than about 0.35 V above its drains. A DC sweep of the comparator alone (schematic, hand deck, strobe low, tail bias as in the `cmp` bench) gave the small-signal gain `pre_p - pre_n` over the input difference:

| Input level (V) | 1.0 | 1.4 | 1.5 | 1.6 | 1.7 | 1.8 | 1.9 |
|---|---|---|---|---|---|---|---|
| tt | 11.4 | 11.5 | 11.5 | 11.5 | 11.4 | 10.6 | 3.9 |
| slow_cold | 12.9 | 12.9 | 12.9 | 12.9 | 3.9 | 0.8 | 0.3 |
| fast_hot | 10.0 | 10.0 | 10.1 | 10.1 | 10.1 | 10.1 | 10.0 |
| ff_hot_low | 9.9 | 9.9 | 9.8 | 7.7 | 3.0 | 1.1 | 0.5 |

The output keeps its sign for differences of 150 and 600 mV at every level from 0.6 to 2.0 V at all four corners, so a large difference is never reversed by the input level alone. Above the knee the gain falls, and the StrongARM's own offset, divided by that gain, reaches the input.

## Range case of the cmp bench

Comparators 6 and 7 of the `cmp` bench have their own supplies and strobe buffer, with a strobe every 50 ns. One input is held at 0.95 V and raised by 0.1 V every eight strobes up to 1.65 V. The other takes differences of +125, -125, +250, -250, +20, -20, +5 and -5 mV against it in each group of eight. Ahead of each strobe it first swings, 27.5 ns before the strobe, down to 0.85 V ahead of a positive difference, or up by the same distance above the held level (at most 1.9 V) ahead of a negative one. It then returns with a 4 ns time constant, scaled to land on its level 12.5 ns before the strobe, when the Q hold is taken in the channel. Comparator 6 has the moving input on `ina`, as the channel has `rd_q`, and comparator 7 on `inb`.

| Figure | Meaning |
|---|---|
| `range_wrong` | wrong decisions of comparators 6 and 7 over their 128 strobes |
| `range_least_pre_mv` | least `pre_p - pre_n` of the right sign 0.5 ns before a strobe, negative if of the wrong sign |
| `range_low_v`, `range_high_v` | lowest and highest level of the moving input at a strobe |

`cmp` bench, schematic, `signoff sim signoff/mekvane.toml cmp --samples 0` on commit 8b0d56d, present comparator:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `range_wrong` | 0 | 4 | 4 |
| `range_least_pre_mv` | -15.5 | -50.8 | -21.9 |
| `range_low_v`, `range_high_v` | 0.7, 1.9 | 0.7, 1.9 | 0.7, 1.9 |
| `offset_mv` | 0 | 0 | 0 |
| `hysteresis_mv` | 0.13 | 0.58 | 0.13 |
| `delay_ns` | 2.44 | 3.03 | 2.16 |
| `overdrive_error_mv` | 0.01 | 0.01 | 0.01 |
| `overdrive_wrong` | 0 | 0 | 0 |
| `ipre_ua` | 102.9 | 79.6 | 123.2 |

At slow_cold the four wrong decisions are the 5 mV differences at 1.65 V, above the knee, and at fast_hot the +5 mV differences at 1.55 and 1.65 V. At tt every decision came out right, but the preamplifier output still had the wrong sign 0.5 ns before one strobe. At 1.35 and 1.45 V the preamplifier output 0.5 ns before the strobe still had the wrong sign for +5 mV (-0.3 and -8.0 mV), and those decisions came out right only because the output kept moving during the evaluation. The comparator is unchanged, so the earlier figures are those of the note on the overdrive fix.

## Attempts

1. The first range case swung the moving input to 0.85 or 1.9 V whatever the held level, and held it there from 27.5 to 16.5 ns before each strobe (`cmp`, slow_cold, commit 7635efc). It gave `range_wrong` 32 and `range_least_pre_mv` -171.1, with every 5 mV difference decided wrong at every level, and the 20 mV differences at 1.65 V too. A swing of 0.8 V on one input pulls its load node by some 300 mV through the pair's gate-drain capacitance, and the load imbalance (about 500 mV at its peak) then settles with a time constant of about 3 ns. Swings that large at low levels and that late before the strobe do not occur in `cal`.
2. A swing of 4 ns from 27.5 ns before the strobe, followed by a 1 ns step to the final level (`cmp`, commit 63d84bb), gave no wrong decision at tt, slow_cold and fast_hot (`range_least_pre_mv` 43.3, 13.2 and 34.6). At ff_hot_low, through the crossed-corner configuration, it gave 4 wrong decisions, the 5 mV differences at 1.65 V, and the ramp at 1.75 V gave 2.25 mV of offset and 3.93 mV of hysteresis against 1.87 and 3.18 mV with the 60u/4u loads. The inputs at ff_hot_low stay below 1.22 V in the channel. The fast_hot `cal` run and sample 3 then showed that the input still moves in the last 12 ns, which this case did not model, so it was replaced by the case above.
3. Two `sg13_lv_nmos` diodes (1u/0.13u) between `pre_p` and `pre_n`, to limit the output swing, gave 17 wrong decisions over the sequence of the first attempt (comparator 6 alone, slow_cold, hand deck), against 16 for comparator 6 in the bench. They were not kept.
4. Variants of the cell were run on the present range case with comparator 6 alone (hand deck, schematic). None of them is in the cell, and none was checked for offset over mismatch, power or the other figures of the bench.

| Variant | fast_hot | tt | slow_cold |
|---|---|---|---|
| present cell | -21.9 | -15.5 | -50.8 |
| StrongARM inputs 8u/0.5u | -10.6 | | |
| as above, output resistors halved with two mirror units a side | -83.5 | | |
| StrongARM inputs 8u/0.5u, bleed 12u/6u (about 5 uA), resistors 131 um | +3.3 | +10.6 | -29.0 |
| StrongARM inputs 8u/0.5u, bleed 24u/6u (about 10 uA), resistors 110 um | +14.4 | | |

The figure is `range_least_pre_mv`, from the bench for the present cell and from comparator 6 alone for the variants. The smaller StrongARM pair cuts the capacitance on `pre_p` and `pre_n`, and a larger bleed keeps the starved diode's transconductance up, which shortens the load nodes' recovery. More mirror gate area on the load nodes slows them, which outweighs the faster output node. At slow_cold the 5 mV differences at 1.65 V stay wrong with every variant, because that level lies above the knee.

## Open points

- The comparator does not decide a 5 mV difference reliably within 12.5 ns of a swing as large as one reading, and in sample 3 a 4 mV difference after a 14 mV pedestal step was decided wrong, so `imbalance_mismatch` still fails with the split modulator.
- A larger bleed with a smaller StrongARM pair is the most promising change. It must be checked for offset over mismatch (the bleed's current mismatch reaches the input), for `ipre_ua`, and in `cal` over the five samples.
- A hold that is taken earlier, or a strobe later in the hold, would give the preamplifier more time, but both belong to the logic and the detector.
