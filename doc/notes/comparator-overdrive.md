# Comparator preamplifier remembering an overdrive

## Symptom

In a `cal` run of one mismatch sample at tt (schematic), the successive-approximation search decided its last bit the wrong way. The held difference at the three strobes before the last was +44.7, -144.1 and -43.7 mV. At the last strobe, 50 ns later, the difference at the preamplifier input was +2.6 mV, but `pre_p - pre_n` was still +252 mV, of the sign left by the earlier strobes, where about -41 mV was expected. The `cmp` bench ramps its inputs by 0.375 mV a strobe and never drove the preamplifier hard, so it could not show this.

## Cause

The preamplifier's PMOS diode loads were 60u/4u, chosen for a low overdrive and 240 um2 of area. Their gate capacitance against their own transconductance makes the load node slow, so a step of 47 mV at the input still left about 4 mV of error (referred to the input) 37 ns later. A large overdrive makes it worse, because the whole tail then flows on one side and the other diode turns off, and it must first be charged back into conduction by the pair.

The two parts were separated by hand runs of the bench's overdrive case alone (tt, schematic, 900 ns transient). A bleed of about 5 uA or 10 uA in each diode, with the 60u/4u loads kept, lowered `overdrive_error_mv` only to 2.54 and 1.76 mV, and 45u/3u loads with the 5 uA bleed to 0.29 mV. Loads of 30u/2u without a bleed gave 0.01 mV. The load pole is therefore the main cause, and the starved diode adds to it.

## Fix

The loads are 30u/2u, at the same width-to-length ratio, so the same overdrive and headroom at 2.3 V, with a quarter of the capacitance. Each diode also carries a bleed of about 3 uA from `nbias` (`xbl_a`, `xbl_b`, 6u/6u `sg13_hv_nmos`), so neither load turns off at full overdrive. The bleed flows in the mirrors too, so the output resistors are shortened to 147 um (about 38 kohm), which keeps `pre_p` and `pre_n` near 0.85 V. The ports, the input pair and the tail are unchanged.

The mirrors' area falls from 240 to 60 um2, so their share of the offset (estimated at 0.15 mV in the readout design) roughly doubles to about 0.3 mV, and the bleed devices add their own current mismatch. The input pair's 0.32 mV sigma is unchanged. No mismatch samples of the new preamplifier have been run yet, so this total is still an estimate.

## Test

The `cmp` bench has two more comparators with their own supplies, so the current figures still hold the first three alone. Their strobe rises every 50 ns in the second half of a hold, as in the loop. Comparator 4 sees differences of +45, -145, -45 and +2.6 mV at 1.1 V behind 1 kohm, and comparator 5 the same with the signs swapped, so each diode is starved once. The last difference stays for 350 ns and then flips, so the settled output and the gain come from the same comparator.

| Figure | Meaning |
|---|---|
| `overdrive_pre_mv_4`, `_5` | `pre_p - pre_n` 0.5 ns before the last strobe |
| `overdrive_settled_mv_4`, `_5` | the same 300 ns later, settled |
| `pre_gain_4`, `_5` | settled output change over the 5.2 mV input change |
| `overdrive_error_mv` | the larger of the two output errors at the last strobe, referred to the input |
| `overdrive_wrong` | last decisions that came out wrong (0, 1 or 2) |

## Figures

`cmp` bench, schematic, `signoff sim ... cmp --corner tt,slow_cold,fast_hot --samples 0`, before and after the fix.

| Figure | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| `overdrive_error_mv` | 4.05 | 0.01 | 3.94 | 0.01 | 4.36 | 0.01 |
| `overdrive_wrong` | 2 | 0 | 2 | 0 | 2 | 0 |
| `overdrive_pre_mv_4` | -18.5 | 29.6 | -19.3 | 33.5 | -19.7 | 25.9 |
| `pre_gain_4` | 12.8 | 11.4 | 14.4 | 12.9 | 11.2 | 10.0 |
| `offset_mv` | 0.19 | 0 | 0 | 0 | 0.19 | 0 |
| `hysteresis_mv` | 0.25 | 0.13 | 0.62 | 0.58 | 0.24 | 0.13 |
| `delay_ns` | 1.88 | 2.44 | 2.89 | 3.03 | 1.64 | 2.16 |
| `ipre_ua` | 90.7 | 102.9 | 70.5 | 79.5 | 108.3 | 123.2 |
| `pre_level_v` | 0.88 | 0.90 | 0.75 | 0.76 | 0.95 | 0.98 |

The gain falls by about a tenth, because the bleed flows in the shorter output resistors but not through the pair. The ramp's offset and hysteresis are read in steps of 0.375 mV and are no worse. The delay grew by 0.14 to 0.56 ns. It is read at the strobe where the decision flips, whose input difference depends on where the threshold falls between two ramp steps, so part of the change most likely follows the offset moving from 0.19 mV to 0 (slow_cold had an offset of 0 before the fix and the longest delay). The rest is the lower gain. Even 3.03 ns leaves most of the 12.4 ns strobe.

`cal` (schematic, the whole channel, `signoff sim ... cal --corner tt --samples 5 -j 2`, with the fix). The run was stopped after the nominal run and the first mismatch sample, so samples 2 to 5 were not read.

| Figure | tt | tt, sample 1 |
|---|---|---|
| `trim_code` | 7 | 6 |
| `imbalance_db` | 0.107 | 0.207 |
| `untrimmed_imbalance_db` | 0.308 | 0.579 |
| `settle_db` | 0.955 | 0.903 |
| `kick_mv` | 0.39 | 0.39 |
| `hold_drift_mv` | 0.92 | 1.08 |
| Q minus I at the four strobes (mV) | +31.9, -148.8, -73.2, -22.7 | +74.0, -130.2, -39.3, +19.0 |

In both runs the trim code agrees with the sign of every held difference. The differences at the last strobe are 19 mV and more, so these runs do not test a near tie after an overdrive the way the `cmp` case does.

## Sample 5 with the fix

`cal` over the five samples at tt was then run to the end on the same cells (`signoff sim ... cal --corner tt --samples 5 -j 4` on commit a79df85, the DAC still a schematic and the detector with its 10 kohm base bias). Samples 1 to 4 gave 0.039, 0.079, 0.206 and 0.106 dB (0.42, 0.09, 0.21 and 0.10 dB before the fix), and sample 5 still ended at code 8 with 0.689 dB. Its held readings at the last strobe (code 9) were 494.63 mV for I and 491.87 mV for Q, so the bit should have been kept.

A rerun of that sample's deck with the comparator's nodes written (same draws) shows, half a nanosecond before each strobe:

| Strobe | Code | `hi` - `hq` | `rd_i` - `rd_q` | `pre_p` - `pre_n` | Decision |
|---|---|---|---|---|---|
| 1 | 8 | 54.3 mV | 52.8 mV | -599 mV | I larger |
| 2 | 12 | -162.9 mV | -160.2 mV | 1211 mV | Q larger |
| 3 | 10 | -58.0 mV | -60.5 mV | 864 mV | Q larger |
| 4 | 9 | 2.8 mV | -0.1 mV | 142 mV | Q larger, wrong |

The preamplifier is no longer the only lag. While the Q hold tracks, `tr` still carries the trim step's common-mode kick, and `rd_q` stood 204 mV above `rd_i` 12 ns before the hold. After the hold closed, `rd_q` approached `hq` with a time constant of about 5 ns and was still 2.9 mV short of it at the strobe, and the preamplifier, driven 1.5 V to one side during the track, was still 142 mV out. Both held nodes also moved during the hold, `hi` by +6 mV and `hq` by -6 mV over 22 ns, most likely through the followers' gate capacitance as their sources settled (not separated by a run). All of this follows the large swing of `tr` during the track, which the detector's settling fix removes (`doc/notes/readout-settling.md`).
