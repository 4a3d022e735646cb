# Gain budget

The channel's transducer gain at 9.5 GHz is the sum, in dB, of three stages: the buffer from the port to the filter input, the quadrature filter from its input to the I or Q node, and the modulator from that node into the 100 ohm load. The gain is budgeted at the worst corner, ss with 2.3 V, wcs resistors, capacitors and HBTs at 85 C, where the average of the 16 states must be at least -1 dB. That leaves 1 dB to the specification's -2 dB for the layout. Every other corner and temperature must give at least -2 dB.

Every figure below, where no other run is named, comes from `signoff sim signoff/mekvane.toml budget states --corner tt,slow_cold,fast_hot --at temp=-40,27,85 --samples 0`, run on 2026-12-22 on commit 4c495f3's cells, with `vm` and `dac` extracted (the modulator's drawn units written back) and the other blocks from their hand-written SPICE with estimated wire loads. The `budget` bench runs AC of `channel_core` at the reset trim code in state 0 (I) and state 4 (Q). It takes the port voltage as the buffer's reference, so its stages add up to the transducer gain within the input mismatch (0.15 dB at most).

## Stages at 9.5 GHz

| Stage (`budget`) | ss, 2.3 V, 85 C, I | ss, 2.3 V, 85 C, Q | tt, 27 C, I | tt, 27 C, Q |
|---|---|---|---|---|
| buffer, port to filter input | -2.34 dB | -2.39 dB | -1.75 dB | -1.80 dB |
| filter, input to I or Q node | -1.16 dB | -1.29 dB | -1.08 dB | -0.53 dB |
| modulator, node to load, full scale | +2.31 dB | +2.47 dB | +3.56 dB | +3.74 dB |
| transducer gain of the state | -0.79 dB | -0.81 dB | +0.87 dB | +1.55 dB |

The buffer's 148 ohm loads and the modulator's loads set where the gain lies. The modulator's loads are 3 nH tank inductors outside the core, which carry the DC and tune out the collector capacitance, each with 2 kohm across it, so the modulator gives most of the gain and the buffer little, and the drive at the calibration tone stays low (see the note on the balance split). The buffer's gain holds over temperature through its beta helper (see below). The filter's I resistors are 76 ohm against the 80 ohm of its Q branch, so at tt the filter passes I about 0.5 dB below Q; the followers drive it from about 23 ohm and its inductor loss is cancelled in the I/Q ratio (see the note on the filter's inductor loss). The modulator gives 1.2 dB less at slow_cold than at tt at the same temperature (+2.40 against +3.56 dB for I at 27 C), mostly because the PTAT tails scale with 1/R: the wcs sheet resistance is 10% above typical, which takes about 0.8 dB of gm.

## Average gain

| Corner (`states`) | -40 C | 85 C | Own temperature |
|---|---|---|---|
| tt, 2.5 V | +1.32 dB | +0.69 dB | +0.90 dB (27 C) |
| slow_cold, ss, 2.3 V | -0.26 dB | -0.74 dB | -0.26 dB (-40 C) |
| fast_hot, ff, 2.7 V | +2.74 dB | +1.98 dB | +1.98 dB (85 C) |

The budget's -1 dB at ss, 2.3 V and 85 C holds with 0.26 dB to spare. Over seeds 1 to 12 at tt the average gain spans -0.12 to +1.63 dB (`signoff sim signoff/mekvane.toml states --corner tt --samples 12`, same cells), mostly through the modulator.

## Temperature coefficient

The buffer carried the temperature coefficient. Its input pair and follower sinks took their bias through a 5 kohm resistor that also carried their base currents, and the beta of npn13G2 falls by more than half from -40 to 85 C, so the currents stayed flat while the reference rose 1.55 times (see the note on the buffer's bias). A helper transistor now supplies every base current, the input devices carry 0.95 mA at -40 C and 1.47 mA at 85 C at slow_cold, and the buffer's gain changes by 0.02 dB between the two temperatures (`budget`, slow_cold). What remains at slow_cold from -40 to 85 C is 0.2 dB in the filter and 0.15 to 0.17 dB in the modulator, and the average gain falls by 0.48 dB (`states`). The operating points below are the collector currents from `op` of the `budget` decks of that run (state 0).

| Operating point, per side | tt, 27 C | ss, 2.3 V, -40 C | ss, 2.3 V, 85 C |
|---|---|---|---|
| input device (`xq1`) | 1.34 mA | 0.95 mA | 1.47 mA |
| follower (`xq5`) | 2.33 mA | 1.64 mA | 2.58 mA |

## Power

The `power` bench gives 44.36 mW at tt (clean-clone run on bfe0ed5), the largest of the average powers of states 0 to 3, each with the detector tracking and holding and the comparator strobed, against 55 mW allowed. The gain that the budget needs comes from the buffer's helper and PTAT currents and from loads, which cost no current.

## Drive and compression at the calibration tone

The `budget` bench also runs the -15 dBm tone in transient and compares the modulator's gain at the tone with its gain at a tone 20 dB lower. The plan limits this compression to 0.4 dB at -40 C. It is not met, and was not met by the first channel either (see the note on the modulator's compression).

| Corner, -40 C (`budget`) | Drive, I / Q | Compression, I / Q |
|---|---|---|
| tt | 55.0 / 59.4 mV | 0.69 / 0.79 dB |
| slow_cold | 53.3 / 53.4 mV | 0.60 / 0.57 dB |
| fast_hot | 55.1 / 64.4 mV | 0.75 / 1.04 dB |

Drive is the peak differential voltage at the modulator input. At 85 C the compression is at most 0.24 dB at tt, 0.19 dB at slow_cold and 0.32 dB at fast_hot, and at 27 C at most 0.40 dB at tt. A 1:4 doublet compresses by 0.4 dB near 48 mV peak at -40 C, so the plan's 0.4 dB would need about 10 mV less drive at every corner, and the gain at slow_cold and 85 C has 0.26 dB to spare. On the cells before the tank loads (commit d035768), a unit current 1.25 times larger gave the modulator 1.73 dB more at ss, 2.3 V and 85 C and drew 1.56 mA more in state 0 at tt (hand runs with the DAC units widened 1.25 times); it was not taken.

## Input match and filter drive

| Corner (`budget`) | worst S11, 9.0 to 10.0 GHz | I/Q drive imbalance, state 2 |
|---|---|---|
| tt, 27 C | -17.8 dB | -0.51 dB |
| slow_cold, -40 C | -17.6 dB | +0.20 dB |
| slow_cold, 85 C | -17.6 dB | +0.19 dB |
| fast_hot, -40 C | -17.1 dB | -1.14 dB |
| fast_hot, 85 C | -16.9 dB | -1.25 dB |

The drive imbalance is the I node over the Q node with both cells on, and must stay within 1.5 dB.

## Other rows

From the clean-clone run of `.ci/run` on commit bfe0ed5 (2026-12-22, `vm` and `dac` extracted, the other blocks schematic):

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| rms phase error, 9.0 to 10.0 GHz | `states` | 2.94 deg | 3.69 deg | 2.23 deg |
| rms gain error, 9.0 to 10.0 GHz | `states` | 0.54 dB | 0.63 dB | 0.49 dB |
| largest VCE at 2.7 V, -8 dBm tone | `vce` | 1.420 V | 1.428 V | 1.411 V |
| supply step, phase and gain | `supply` | 0.96 deg, 0.080 dB | 0.98 deg, 0.092 dB | |
| input 1 dB compression | `compression` | -12.6 dBm | | |
| noise figure | `noise` | 15.9 dB | | |

The rms figures are at each corner's own temperature (27, -40 and 85 C). At 85 C slow_cold gives 4.08 deg and 0.61 dB. At every corner the largest VCE belongs to the bias's `vbl` shunt; at tt the buffer's largest is its input device (1.35 V). At -15 dBm the modulator compresses by 0.35 to 0.40 dB at tt and 27 C (`budget`), which sets the input 1 dB compression.

## Modulator gain per unit of tail current

The `vmgain` bench drives the modulator alone (I path, 80 ohm Q termination, the 3 nH tank inductors from the project's inductor model) with PTAT tails of 96.8 uA a unit at 27 C and prints the gain per unit at the four magnitude codes. Equal figures would mean a gm proportional to tail current. The plan holds the spread within 5%; the modulator's own sign-off (`signoff/vm.toml`, row gm_spread) judges it, and no row of the channel runs this bench. The figures come from `signoff sim signoff/mekvane.toml vmgain --corner tt,slow_cold,fast_hot`, run on 2026-12-22 on commit 4c495f3's cells with `vm` extracted.

| Code | tt | slow_cold | fast_hot |
|---|---|---|---|
| 12 | 0.04969 | 0.04918 | 0.05009 |
| 22 | 0.04964 | 0.04902 | 0.05006 |
| 29 | 0.04884 | 0.04805 | 0.04939 |
| 31 | 0.04858 | 0.04775 | 0.04917 |
| spread | 2.3% | 3.0% | 1.9% |
| full scale | +3.56 dB | +3.41 dB | +3.66 dB |
| phase, code 12 against 31 | -16.3 deg | -17.7 deg | -14.9 deg |

The fall of about 2% from code 12 to 31 is the emitter resistance of the doublet devices. The phase lags at low codes because each quad's emitter node, loaded by its doublet's collector capacitance, is slower where the quad carries less current. States with unequal I and Q codes turn by it: with these phases at tt a hand estimate puts the 22.5 and 67.5 degree states about 3.3 and 2.4 degrees short, near the 2.9 degrees of rms phase error that `states` gives at tt.
