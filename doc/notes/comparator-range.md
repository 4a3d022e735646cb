# Comparator input range in the calibration loop

## Symptom

In a clean-clone CI run with the modulator's doublets split into units (commit f304492 on the comparator with 60u/4u loads), `cal` at slow_cold ended at trim code 12 with 1.30 dB of imbalance. Its second strobe, with the Q reading 124 mV above the I reading (515 against 391 mV above rest), was decided the wrong way. Two causes were possible: the preamplifier's memory of an overdrive (see the note "Comparator preamplifier remembering an overdrive"), or its input pair running out of headroom at 2.3 V, which the crossed corners had shown at a 1.75 V input level.

## Cause

The run was repeated on the schematic with the split modulator and the comparator before the overdrive fix (`cal`, slow_cold, split modulator with 60u/4u loads and no bleed). It ended at code 12 with 1.298 dB, as in CI, and `wrong_decisions` was 1. At the second strobe the inputs were 1.259 V (`rd_i`) and 1.380 V (`rd_q`), but `pre_p - pre_n` was still -116 mV. While the Q hold tracks, `rd_q` follows the detector through each trim step, and 25 ns before that strobe it fell to the no-signal level, 407 mV below `rd_i`. The old preamplifier had not recovered from that swing when the strobe came. The same run with the present comparator (30u/2u loads, 3 uA bleed) ended at code 8 with 0.339 dB and decided every strobe right. The inputs at the strobes lay between 1.23 and 1.51 V, where the preamplifier keeps its full gain at slow_cold, so the input range did not cause the failure.

## Input levels

`cal` prints the comparator inputs (`rd_i`, `rd_q`) 0.5 ns before each strobe, the preamplifier output at the same instant, and counts the decisions that disagree with the sign of `rd_q - rd_i`.

| Figure | Meaning |
|---|---|
| `rest_input_v` | `rd_i` at the operating point before the tone |
| `low_input_v`, `high_input_v` | lowest and highest input at the four strobes |
| `peak_input_v` | highest input anywhere in the run |
| `wrong_decisions` | strobes decided against the sign of the held difference |

The hold buffers have a gain near 1, so an input lies at the rest level plus the held reading. A reading of 515 mV puts it at 1.38 V at slow_cold, and a reading 50% larger (0.78 V) at 1.65 V. Between strobes the tracked `rd_q` swings by up to about one reading in either direction within 25 to 27 ns ahead of the strobe, down to the no-signal level or up by as much. The Q hold is taken 12.4 ns ahead of each strobe, after which `rd_q` stays within a few millivolts of its held value.

`cal`, slow_cold, schematic (whole-device modulator unless marked split):

| Figure | present comparator | split, present comparator | split, comparator before the overdrive fix |
|---|---|---|---|
| `trim_code` | 8 | 8 | 12 |
| `imbalance_db` | 0.328 | 0.339 | 1.298 |
| `wrong_decisions` | | | 1 |
| `rest_input_v` | 0.867 | 0.867 | 0.867 |
| `low_input_v` | 1.236 | 1.229 | 1.229 |
| `high_input_v` | 1.390 | 1.380 | 1.510 |
| `peak_input_v` | 1.693 | 1.690 | 1.698 |
| Q minus I at the four strobes (mV) | -26.3, +128.4, +77.7, +20.6 | -27.2, +123.5, +75.1, +18.8 | -27.2, +123.7, +254.1, +225.5 |
| swing of Q minus I ahead of strobes 2 to 4 (mV) | -406, +430, +219 | | -407, -113, +440 |

The first two runs were made before `wrong_decisions` was added to the bench, and their trim codes agree with the sign of every held difference. The third run kept bit 2 on its wrong second decision, so the search ended at code 12 although its last two strobes were decided right.

## Preamplifier over its input range

The preamplifier's input pair (`sg13_lv_nmos`, 60u/5u) sits under diode loads on `vdd`. Its drains rest about one `sg13_hv_pmos` gate voltage below `vdd` (1.27 V at slow_cold, 1.37 V at ff_hot_low), so the pair leaves saturation once its inputs rise more than about 0.35 V above its drains. A DC sweep of the comparator alone (schematic, strobe low, tail bias as in the `cmp` bench) gave the small-signal gain `pre_p - pre_n` over the input difference:

| Input level (V) | 1.0 | 1.4 | 1.5 | 1.6 | 1.7 | 1.8 | 1.9 |
|---|---|---|---|---|---|---|---|
| tt | 11.4 | 11.5 | 11.5 | 11.5 | 11.4 | 10.6 | 3.9 |
| slow_cold | 12.9 | 12.9 | 12.9 | 12.9 | 3.9 | 0.8 | 0.3 |
| fast_hot | 10.0 | 10.0 | 10.1 | 10.1 | 10.1 | 10.1 | 10.0 |
| ff_hot_low | 9.9 | 9.9 | 9.8 | 7.7 | 3.0 | 1.1 | 0.5 |

The output keeps its sign for differences of 150 and 600 mV at every level from 0.6 to 2.0 V at all four corners, so a large difference is never reversed by the input level alone. Above the knee the gain falls, and the StrongARM's own offset, divided by that gain, reaches the input.

## Range case of the cmp bench

Comparators 6 and 7 of the `cmp` bench have their own supplies and strobe buffer, with a strobe every 50 ns. One input is held at 0.95 V and raised by 0.1 V every eight strobes up to 1.65 V. The other takes differences of +125, -125, +250, -250, +20, -20, +5 and -5 mV against it in each group of eight. Ahead of each strobe it first swings for 4 ns, starting 27.5 ns before the strobe, as the tracked reading does: down to 0.85 V ahead of a positive difference, or up by the same distance above the held level (at most 1.9 V) ahead of a negative one. Comparator 6 has the moving input on `ina`, as the channel has `rd_q`, and comparator 7 on `inb`.

| Figure | Meaning |
|---|---|
| `range_wrong` | wrong decisions of comparators 6 and 7 over their 128 strobes |
| `range_least_pre_mv` | least `pre_p - pre_n` of the right sign 0.5 ns before a strobe, negative if of the wrong sign |
| `range_low_v`, `range_high_v` | lowest and highest level of the moving input at a strobe |

`cmp` bench, schematic, `signoff sim signoff/mekvane.toml cmp --corner slow_cold,tt,fast_hot --samples 0`, with the present comparator, and at ff_hot_low through the crossed-corner configuration:

| Figure | tt | slow_cold | fast_hot | ff_hot_low |
|---|---|---|---|---|
| `range_wrong` | 0 | 0 | 0 | 4 |
| `range_least_pre_mv` | 43.3 | 13.2 | 34.6 | -13.5 |
| `range_low_v`, `range_high_v` | 0.7, 1.9 | 0.7, 1.9 | 0.7, 1.9 | 0.7, 1.9 |
| `offset_mv` | 0 | 0 | 0 | 2.25 |
| `hysteresis_mv` | 0.13 | 0.58 | 0.13 | 3.93 |
| `delay_ns` | 2.44 | 3.03 | 2.16 | 2.99 |
| `overdrive_error_mv` | 0.01 | 0.01 | 0.01 | 0.01 |
| `overdrive_wrong` | 0 | 0 | 0 | 0 |
| `ipre_ua` | 102.9 | 79.6 | 123.2 | 122.8 |

The comparator is unchanged, so the earlier figures at tt, slow_cold and fast_hot are those of the note on the overdrive fix. At every corner the least margin is at the 1.65 V level with 5 mV of difference, which lies above the knee at slow_cold and ff_hot_low. At ff_hot_low the four wrong decisions are the 5 mV differences at 1.65 V, and the ramp at 1.75 V gives 2.25 mV of offset and 3.93 mV of hysteresis, against 1.87 and 3.18 mV with the 60u/4u loads in the crossed-corner run. The channel's inputs reached 1.51 V at most in the runs above, and the detector's buffered readings at ff_hot_low lie between 0.86 and 1.22 V, so neither 1.65 V nor 1.75 V is reached there.

## Attempts

- The first range case swung the moving input to 0.85 or 1.9 V whatever the held level, from 27.5 to 16.5 ns before each strobe (`cmp`, slow_cold, commit 7635efc). It gave `range_wrong` 32 and `range_least_pre_mv` -171.1. Every 5 mV difference was decided wrong at every level, and the 20 mV differences at 1.65 V too. A swing of 0.8 V on one input pulls its load node by some 300 mV through the pair's gate-drain capacitance, and the diode nodes then settle with a time constant of about 3 ns. The load imbalance peaks at about 500 mV and 15 ns later still outweighs what a 5 mV input difference makes. Swings that large at low levels and that late before the strobe do not occur in `cal`, so the case was shaped after the tracked reading instead.
- Two `sg13_lv_nmos` diodes (1u/0.13u) between `pre_p` and `pre_n`, to limit the output swing, gave 17 wrong decisions over the same sequence (comparator 6 alone, slow_cold, hand deck), against 16 for comparator 6 in the bench run above. The output node is therefore not what limits recovery, and the clamp was not kept.

## Open points

- At the 1.65 V level the margin at slow_cold is 13 mV at the preamplifier output, about 1.5 mV referred to the input, against an estimated 0.55 mV sigma of the readout path. No mismatch samples of the range case were run.
- A faster recovery of the load nodes (more bleed, or a cascode that keeps the input pair's gate-drain capacitance off the diodes) and more headroom at 2.3 V (diode loads of lower threshold) were not tried.
