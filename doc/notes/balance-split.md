# Trimmed balance at the calibration tone against small signal

## Symptom

The trim balances the -15 dBm calibration tone, and the imbalance row is judged at small signal. A mismatch sample at tt (a chip drawn behind six kit buffers, so none of the five samples of `signoff/mekvane.toml`) ended the calibration at trim 9 with 0.64 dB at small signal, and 1.05 dB untrimmed. Its Q against I read -0.19 dB at the tone, -0.57 dB at a -35 dBm tone and -0.64 dB in AC. The `cal` bench did not show such a chip, because no figure compared the two balances and its five samples drew chips with a small difference.

`cal` now runs short transients of states 0 and 4 at the tone, at the code the loop found, and prints the difference between their balance and the AC balance of the same code (`balance_split_db`, with `tone_balance_db` and `small_balance_db`). The rows `balance_split` and `balance_split_mismatch` in `signoff/mekvane.toml` hold it to 0.15 dB, the compression line of the imbalance budget in the architecture (the design review's revised budget, which adds a ripple line, gives it 0.1 dB).

## Cause

At the tone each lower stage carries most of its tail current as signal current, because the output must reach about 80 mV peak on a load that the 50 ohm port sets, so the modulator compresses by about 0.6 dB at 27 C and 1 dB at -40 C. A trim that equalises compressed outputs leaves any difference between the compression of the two cells at small signal. Two things make the two cells compress differently.

- Drive. Where the filter drives one cell harder, that cell compresses more. The filter's I output follows R over omega L at 9.5 GHz, while its Q output does not, so slow resistors at -40 C drove I 0.48 dB harder than Q (65.4 against 61.9 mV), and fast ones at 85 C drove Q 0.94 dB harder.
- Mismatch. The kit draws every npn13G2 instance's area with 10% sigma whatever its Nx. A draw of a doublet's area ratio moves the doublet's small-signal transconductance at first order, and its compressed gain at the tone far less. The small device of each pair was a single instance, which made the ratio's sigma about 12%.

A design run that repeats the loop's search by short tone transients and then takes the split at its code (commit d035768's cells, `vm` and `dac` extracted) gave 0.011, 0.204 and 0.095 dB at tt, slow_cold and fast_hot, 0.027 to 0.227 dB over the five samples at tt, and 0.005 to 0.270 dB over twenty samples, six of them above 0.15 dB.

The tone transients themselves first read 0.25 dB of Q against I that AC does not show, at a tone too small to compress anything. That was the integration step (see the note on tone levels and the integration step), which is why the split was taken from 2 ps transients.

## Fix

Three changes, each a recorded attempt below:

1. The modulator loads are 2 kohm in parallel with 3 nH tank inductors outside the core, which carry the DC and tune out the collector capacitance. The modulator gains 1.2 dB, and the buffer's loads fall from 170 to 148 ohm to give 1.1 dB of it back, so the drive at the tone falls by as much at the same channel gain.
2. The filter's I resistors fall from 80 to 76 ohm, which lowers the I drive 0.5 dB against Q at every corner. Cold and slow resistors, where the modulator compresses most, then drive the two cells about alike, and fast ones at 85 C, where it compresses least, drive Q harder.
3. Every doublet device is built from four separate units, the small one from four single-emitter units, so the area ratio's sigma falls to about 7%. The extracted netlist that signoff writes joins those four units into one device, so the channel simulates its own copy of the extraction with the drawn units written back (`layout/units.tcl`, see the modulator layout note).

| Design run (split bench) | tt | slow_cold | fast_hot | five samples at tt |
|---|---|---|---|---|
| before, schematic | 0.006 | 0.200 | 0.094 | 0.040 to 0.585 |
| tank loads, drive 1.1 dB lower, schematic | 0.002 | 0.164 | 0.065 | 0.034 to 0.473 |
| and filter I 0.25 dB lower, schematic | 0.027 | 0.114 | 0.081 | |
| and filter I 0.5 dB lower, schematic | 0.051 | 0.072 | 0.095 | 0.017 to 0.496 |
| doublet units alone, schematic | 0.005 | 0.200 | 0.095 | 0.008 to 0.226 |
| all three, schematic | | | | 0.009 to 0.172 |
| all three, `vm` and `dac` extracted (commit dbe4e14) | 0.041 | 0.084 | 0.102 | 0.029 to 0.169 |
| all three, `vm` and `dac` extracted, `cal` with the loop acting (commit dbe4e14) | 0.041 | 0.076 | 0.107 | 0.038 to 0.169 |

All figures are in dB, from `signoff sim` of the design run (`split`, which repeats the loop's search by tone transients) or of `cal`, at the corner and with the netlist named. In `cal` the loop ended at codes 6, 7 and 4 at tt, slow_cold and fast_hot, with 0.181, 0.437 and 0.305 dB of imbalance at small signal, and at 0.051 to 0.451 dB over the five samples, so the imbalance rows still hold; before the change the clean-clone run on commit 6865c25 gave 0.097, 0.364 and 0.236 dB, and 0.017 to 0.359 dB. The smallest detector reading fell from 373 mV there to 353 mV at slow_cold. The samples of different netlists are different chips, because a change in the device list changes the draws.

Over twenty samples at tt (`make split-samples`, `vm` and `dac` extracted, commit d035768's cells against dbe4e14's) the split fell from 0.005 to 0.270 dB (sigma 0.082) to 0.002 to 0.235 dB (sigma 0.060), two samples above 0.15 dB instead of six, and the small-signal balance at the code found from at most 0.383 to at most 0.278 dB. The `split` bench's five samples at each of slow_cold and fast_hot (commit dbe4e14's cells) gave 0.015 to 0.371 dB and 0.050 to 0.192 dB.

## What is left

The mismatch tail is not closed. In sample 15 of the twenty (0.235 dB) the filter drives the two cells within 0.1 dB alike, and the I cell compresses by 0.53 dB at the tone against 0.29 dB for Q, so the remainder lies in the modulator. A doublet of 1:2 instead of 1:4 would halve the split's spread for the same output, at 65% more split per dB of drive difference, and was estimated only.
