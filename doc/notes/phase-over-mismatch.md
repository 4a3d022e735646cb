# Phase error of the states over mismatch

## Symptom

The five mismatch samples of `states` at tt (schematic) gave an rms phase error of 2.20, 4.05, 3.48, 7.19 and 5.32 degrees over 9.0 to 10.0 GHz, against 2.69 degrees without mismatch, and sample 4 misses the 7 degree limit. Its error is nearly a rotation of every state with a Q part. The pure Q state 4 lies 6.9 degrees off quadrature at 9 GHz (+0.6 degrees without mismatch) and the pure I state 8 lies within 0.4 degree, so the angle between the I and Q paths itself has moved. The trim sets only the Q amplitude and cannot correct it.

## How the devices were separated

Every kit device has an instance parameter that turns its mismatch off (`mm_ok=0`). A device with mismatch off draws no random number, so every device after it in the deck would get another draw and the sample would become another chip. In these runs each device with mismatch off is therefore preceded by a twin, which is the same device with every terminal on ground and its mismatch on. The twin takes exactly the draws the device would have taken, and every other device keeps its own. In sample 4 the chip node of the bias and `vbl` stay at the values of the whole chip (1.515 V) whichever block outside the bias is turned off, and the whole chip reproduces the bench's 7.19 degrees.

Each run repeats the AC part of `states` (`channel_core` with its control lines through kit buffers, the 16 states at one trim code, 9.0 to 10.0 GHz in 0.1 GHz steps) at tt on the schematic. The 16 states were run in one ngspice run per chip with the control sources altered between them, so every state is one chip. Sample 4 was run at code 5, the code its trim search found, and every other chip at code 7. The rms phase of a chip at a fixed code includes the error of its remaining I/Q amplitude imbalance, so the state 4 phase error is the cleaner figure of the I/Q angle. For example, sample 4 with no mismatch in the modulator still gives 4.71 degrees at code 5, where the chip without mismatch gives 2.69 degrees at code 7.

## Attribution

In sample 4 (seed 4, code 5), one block at a time had its mismatch turned off, and one device kind at a time was left with its mismatch on:

| Sample 4, mismatch | State 4 error at 9 GHz | rms phase, worst of 9.0 to 10.0 GHz |
|---|---|---|
| whole chip | -6.90 deg | 7.19 deg |
| off in `buffer` | -6.91 deg | 7.20 deg |
| off in `qaf` | -6.89 deg | 7.15 deg |
| off in `vm` | +0.04 deg | 4.71 deg |
| off in `dac` (both) | -6.92 deg | 7.21 deg |
| off in `lshift` | -6.88 deg | 7.17 deg |
| off in `bias` | -7.16 deg | 7.55 deg |
| off in `det` | -6.90 deg | 7.20 deg |
| off in `cmp` | -6.90 deg | 7.19 deg |
| npn13G2 only | -6.81 deg | 7.21 deg |
| MOS only | -0.03 deg | 5.03 deg |
| resistors and capacitors only | +0.06 deg | 4.60 deg |

Within `vm`, one group at a time kept its mismatch, with the rest of the modulator nominal and every other block as drawn:

| Sample 4, mismatch in `vm` only in | State 4 error at 9 GHz |
|---|---|
| I doublets (`xia1` to `xib3`) | -4.88 deg |
| Q doublets (`xqa1` to `xqb3`) | -1.40 deg |
| I quad | +0.17 deg |
| Q quad | -0.18 deg |
| I dummy doublets | -0.17 deg |
| Q dummy doublets | -0.34 deg |
| dummy quads | +0.15 deg |
| loads and base decoupling | +0.04 deg |
| none | +0.04 deg |

Within the I doublets, the two small devices carry the error. With only `xia3` or only `xib1` drawn, state 4 lies at -2.49 and -2.53 degrees. Each half of a large device gives +0.48 deg or less (`xia1` +0.48, `xia2` +0.37, `xib2` -0.14, `xib3` -0.23).

Over twelve chips (seeds 1 to 12, code 7, the first five are the bench's samples) the same twin method left one kind of device with its mismatch on:

| Mismatch on | State 4 error at 9 GHz, rms over seeds | Range | rms phase, mean | rms phase, largest |
|---|---|---|---|---|
| all devices | 2.84 deg | -6.52 to +2.57 deg | 4.03 deg | 7.75 deg |
| npn13G2 only | 2.78 deg | -6.46 to +2.58 deg | 4.06 deg | 7.85 deg |
| MOS only | 0.50 deg | +0.39 to +0.60 deg | 2.95 deg | 3.36 deg |
| resistors and capacitors only | 0.50 deg | +0.36 to +0.59 deg | 2.81 deg | 2.95 deg |
| the four small devices of the active doublets only | 2.12 deg | -5.76 to +2.77 deg | 3.67 deg | 7.99 deg |
| none | 0.56 deg | | 2.69 deg | |

The npn13G2 draws give the whole spread of the I/Q angle, and the four small doublet devices alone give about half of its variance (seed 4 at -5.76 degrees with nothing else drawn). The MOS draws (DAC units and trim) add up to 0.7 degree of rms phase at a fixed code, through the I/Q amplitude that the trim search acts on.

## Cause

The kit draws the area of every npn13G2 instance with a 10% standard deviation, whatever its Nx. Each lower stage of the modulator is a pair of 1:4 doublets. Seen from the filter, each doublet is the big and the small device's base-emitter admittances in series through their shared tail, so its input capacitance is set mostly by the small Nx=4 device. The large halves move it less each, but there are four in each path. One draw of a small device therefore moves the input capacitance of its doublet by several percent. The filter output phase moves by about ω R ΔC, so a 1% change of an output node's capacitance turns it by about 0.6 degree at R = 80 ohm, and the modulator's input is a large part of that capacitance.

The I output is loaded by the active I doublets in state 0, and the Q output by the active Q doublets in state 4. Their draws are independent, so the angle between the two paths differs from chip to chip. In sample 4 at code 7 the phase of the filter's I output in state 0 moves by +4.1 degrees against the chip with only MOS mismatch, and that of its Q output in state 4 by -1.3 degrees. These 5.4 degrees at the filter outputs make most of the -7.0 degrees at state 4, and the doublets' own transconductance makes the rest.

## Fix

Each doublet device is built from several separate instances, so that the independent area draws average out. In a copy of the netlist in a run folder the eight Nx=4 devices (the four small devices of the active doublets and the four of the dummy doublets) were each split into four Nx=1 instances. In a second copy every Nx=8 half of a large device was also split into two Nx=4 instances. Without mismatch the channel stays where it was (code 7: 2.70 and 2.76 degrees rms phase, state 4 at +0.56 and +0.54 degree, against 2.69 and +0.56 degrees). Over the same twelve seeds (the draws differ, because the device count changed):

| Doublets, seeds 1 to 12, code 7 | State 4 error, rms over seeds | Range | rms phase, mean | rms phase, largest |
|---|---|---|---|---|
| as drawn | 2.84 deg | -6.52 to +2.57 deg | 4.03 deg | 7.75 deg |
| small devices as 4 x Nx=1 | 1.45 deg | -1.43 to +2.86 deg | 3.34 deg | 4.58 deg |
| small devices as 4 x Nx=1, large halves as 2 x Nx=4 | 1.00 deg | -0.80 to +1.76 deg | 3.22 deg | 3.88 deg |

The `states` bench was also run by hand (its own script, with the kit headers of the five samples at tt and the netlist with both splits) and found these figures. Its samples are other chips than those of the netlist as drawn, because the device count changed. The same run on the netlist as drawn gives sample 4 at code 5 and 7.19 degrees, as `signoff sim` does.

| Sample, tt, both splits | Trim code | rms phase | rms gain | Average gain |
|---|---|---|---|---|
| 1 | 7 | 2.49 deg | 0.47 dB | 1.61 dB |
| 2 | 6 | 2.78 deg | 0.49 dB | 0.97 dB |
| 3 | 7 | 3.32 deg | 0.49 dB | 0.52 dB |
| 4 | 7 | 3.17 deg | 0.49 dB | 1.02 dB |
| 5 | 7 | 3.05 deg | 0.54 dB | 1.55 dB |

The dummy doublets are split in the same way, so that the filter's load stays alike in every state, and the layout follows the schematic.

A filter with a lower impedance would reduce ω R ΔC in proportion, but its emitter followers would need more current for the same swing, so it was not tried.

## Spread of `vbl`

The filter's bias line does not move the phase (forcing it in sample 4 left the figure in place), but it spreads widely. Operating points of the whole channel at tt over the same twelve seeds, with the twin method leaving one group of the regulator with its mismatch on, give:

| Mismatch on, seeds 1 to 12 | `vbl`, standard deviation | Range |
|---|---|---|
| all devices | 66 mV | 1.310 to 1.528 V |
| core unit `xq1` only | 57 mV | 1.328 to 1.546 V |
| offset copy `xqvp` only | 35 mV | 1.364 to 1.472 V |
| eight core units and `xrcore` only | 8 mV | 1.393 to 1.422 V |
| shunt `xqv` only | 3.5 mV | 1.404 to 1.415 V |
| `xrva` and `xrvb` only | 1.8 mV | 1.405 to 1.412 V |

The PTAT offset current that `xqvp` takes through the 13 kohm `xrva` is an npn13G2 copy of the single-unit `xq1`. With 10% area draws on each of the two, the copy's ratio moves by about 14%, and `xq1` also sets the core current through the delta-VBE ratio. Feeding the offset from pmos fingers on `pg`, as the switch gate rail is fed, would leave the core current's own spread, which `xq1` moves by about 5% (about 17 mV here, an estimate, not tried).

## The split modulator in the channel

The split (every large doublet device as four Nx=4 units, every small one as four Nx=1 units, in the active and the dummy doublets) is in `cells/vm.sp` and `layout/vm.py`. On the schematic modulator, seeds 1 to 12 at tt gave at most 3.36 degrees (`states --schematic --samples 12`). The extracted netlist that signoff writes joins the four Nx=1 units of each small device into one nx=4 device (40 nx=4 and 16 nx=8 npn13G2 from 64 doublet units and 16 quads), so the channel simulates its own copy with the drawn units written back (`layout/units.tcl`, see the modulator layout note). The cell was first kept out because `cal` at slow_cold ended at code 12 (1.30 dB) with it, on a wrong decision of the comparator before its overdrive fix (`doc/notes/comparator-range.md`). With the tank-loaded modulator, `vm` and `dac` extracted with the units written back and the other blocks schematic (commit 4c495f3's cells), `signoff sim signoff/mekvane.toml states --corner tt --samples 12` gave 2.26 to 4.11 degrees of rms phase over seeds 1 to 12 (sigma 0.66 degree), and 0.52 to 0.63 dB of rms gain.
