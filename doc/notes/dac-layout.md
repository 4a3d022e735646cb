# DAC layout

The current DAC `dac` is drawn by `layout/dac.py` from the kit's SG13_dev cells (nmos, pmos, nmosHV, rppd, cmim), placed one at a time, with its own wires. `make layout` writes `build/gds/dac.gds` and `make layout-png` draws `doc/dac-layout.png`. `signoff/dac.toml` checks the cell (DRC, LVS, extraction) and holds its one row, the largest integral nonlinearity over the 32 codes within half a unit (`dacinl`). The channel's benches simulate the extracted cell with its parallel fingers folded back into one device each (see Simulation cost).

![dac layout](../dac-layout.png)

## Floorplan

The cell is 113.8 um wide and 283.3 um high (32,249 um²). Every device sits in one of sixteen horizontal rows, which are stacked from the bottom:

| Rows | Contents |
|---|---|
| 0 to 9 | unit array, ten fingers of 4u/2u a row at a pitch of 3.6 um, rows 10.5 um apart |
| 10, 11 | steering pairs of half a, then half b, each bit's tail switch beside its dump switch, bit 0 at the left, and the two keepers of the half at the right end |
| 12, 13 | switch gate drivers, nmos then pmos, bit 4 at the left; each bit has its inverter, tail driver and dump driver side by side |
| 14 | the two dump cascodes and the `zero` pull-down under one thick-oxide region |
| 15 | gate divider: the 10 kohm resistor and the 40 kohm resistor as four segments of 19.25 um linked at their heads |
| top | the 5 pF `vsw` capacitor, 58 um square |

Each row of MOS devices has its substrate or well tie on a Metal1 rail below it. Above the array the gates of each device are joined by a poly comb over the active area and contacted beyond the last finger. Above each row lies its own channel of Metal3 tracks, one a net, and every terminal reaches its track through one Metal2 stub. The steering pairs' sources leave downwards into a second channel below their row. Every track runs right into a spine of 40 Metal4 buses, one a net, at the right edge of the cell, and meets its own bus in one stack of cuts. The spine is ordered so that `vdd` lies between the outputs and dumps and the switch gate buses, and the switch rows carry their output, dump and keeper gate tracks first with a gap of 1.2 um before the switch gates.

## Unit array

The 62 unit fingers and the two reference fingers (`xra`, `xrb`) fill an 8 by 8 array inside a ring of 36 dummy fingers, whose gates, drains and sources are tied to `vss`. Each finger is a separate instance of the same cell. The drain net of each finger, bottom row first:

| Row | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| 8 | sb4 | sa4 | sb4 | sa4 | sb4 | sa4 | sb4 | sa4 |
| 7 | sb3 | sa3 | sb3 | sa3 | sb3 | sa3 | sb3 | sa3 |
| 6 | sa4 | sb4 | sa4 | sb4 | sa4 | sb4 | sa4 | sb4 |
| 5 | sa2 | sb2 | sb1 | iref | sb0 | sa1 | sb2 | sa2 |
| 4 | sa2 | sb2 | sa1 | sa0 | iref | sb1 | sb2 | sa2 |
| 3 | sb4 | sa4 | sb4 | sa4 | sb4 | sa4 | sb4 | sa4 |
| 2 | sa3 | sb3 | sa3 | sb3 | sa3 | sb3 | sa3 | sb3 |
| 1 | sa4 | sb4 | sa4 | sb4 | sa4 | sb4 | sa4 | sb4 |

The pattern is point-symmetric about the array's centre. Every bit's half with two or more fingers has its centroid there, and the single fingers of bit 0 (`sa0`, `sb0`) and the two reference fingers each form a pair about the centre. Bit 4 takes rows 1, 3, 6 and 8, bit 3 rows 2 and 7, and the lower bits and the reference the two middle rows. The sources drop to the row's `vss` rail, and a Metal1 line above each row joins the gates to the `iref` track.

## Ports

Every port is a Metal4 bus of the spine, labelled in the top cell near the upper end of the bus.

| Port | Bus from | Bus to |
|---|---|---|
| `vss` | array, row 0 | capacitor (leftmost bus) |
| `vsw` | pmos driver row | capacitor |
| `iref` | array | switch row b |
| `outa`, `outb` | switch row a, b | |
| `dumpa`, `dumpb` | switch row a, b | cascode row |
| `vdd` | cascode row | divider |
| `zero` | cascode row | |
| `c4` to `c0` | nmos driver row | pmos driver row (rightmost buses) |

## Current ratings

The wires are sized for the Q path at trim code 15 (4.3 mA, 2.15 mA a half, 69 uA a unit finger), against the limits at 105 C quoted in the modulator layout note, section Wiring (Metal2 to Metal5 2 mA/um, 0.4 mA a cut). Metal1 is not relied on for more than one finger: the array rails are strapped by Metal2.

| Path | Metal | Carries at most | Rated |
|---|---|---|---|
| bit 4 tracks in an array row | Metal3, 1.0 um | 4 fingers, 0.28 mA | 2 mA |
| bit 4 buses and the switch rows' bit 4 tracks | Metal4 and Metal3, 1.0 um, 4 cuts a crossing | 16 fingers, 1.11 mA | 1.6 mA |
| bit 3 buses | Metal4 0.8 um, 2 cuts a crossing | 8 fingers, 0.55 mA | 0.8 mA |
| output and dump tracks and buses | Metal3 1.2 um, Metal4 1.5 um, 6 cuts a crossing | 2.15 mA | 2.4 mA |
| cascode strips | Metal2 stub 0.26 um, 2 cuts into the track | 0.36 mA | 0.52 mA |
| `vdd` track of the cascodes and its bus | Metal3 2.4 um, Metal4 2.5 um | 4.3 mA | 4.8 mA |
| `vss` bus | Metal4 2.5 um | 4.4 mA | 5.0 mA |
| array rails | Metal1 and Metal2, 0.7 um, 5 cuts into the bus | 8 fingers, 0.55 mA | 1.4 mA |

## Extraction

Magic extracts 1870 fF of wiring capacitance in all (`pex` of `signoff run signoff/dac.toml`, figure `dac.wiring_fF`). The table gives each net's total, couplings included:

| Net | Estimate in the schematic | Extracted |
|---|---|---|
| `outa`, `outb` | 40 fF | 46, 46 fF |
| `dumpa`, `dumpb` | 40 fF | 101, 109 fF |
| `iref` | 60 fF | 242 fF |
| `sa0` to `sa4` | 3 to 18 fF | 45 to 122 fF |
| `b0` to `b4`, `n0` to `n4` | 3 to 8 fF | 90 to 116 fF |
| `vsw` | 20 fF | 47 fF |
| `gcas` | 5 fF | 67 fF |

The outputs are close to their estimate. The bit nodes, the switch gates and the dumps carry their tracks and buses across the cell, and most of it is coupling between neighbouring tracks of the same kind (`sa4` to `sb4` 45 fF, `b0` to `b1` 30 fF). No switch gate couples more than 4 fF to an output or a dump. The gate line's 242 fF adds about 5% to the 4.5 pF of unit gates.

## Checks

`signoff run signoff/dac.toml -j 2` ends SIGNOFF PASS: DRC with no errors in the kit's KLayout deck, LVS with 71 devices and 14 ports matched (the reference fingers merge, and so do the divider's four segments), and extraction. LVS compares the layout with `build/lvs/dac.sp`, which `make layout` makes from `cells/dac.sp` by leaving out the estimated wire loads that only the channel's simulations of the schematic use. The planted fault `dac_unit_wrong_bit` wires one bit 4 finger of half a to `sa3`, and LVS refuses it (`xa3` W=36 against 32, `xa4` W=60 against 64).

`dacinl` feeds two PTAT units (96.8 uA at 27 C) into the reference fingers and holds `vsw` at 1.2 V. Each output and each dump feeds the emitters of one doublet half as in `vm` (npn13G2 of Nx 8, 8 and 4, bases at the filter's 1.40 V), so the tail level falls as the code rises, as it does in the channel. The bench sets each code in turn and takes the two tail currents. INL is measured against the line through codes 0 and 31.

The row runs 30 fixed-seed mismatch samples at each corner on the extracted netlist (`signoff run`). The nominal figures come from `signoff sim signoff/dac.toml dacinl --samples 0` on the extracted cell, commit 8937480:

| Corner | Step (both halves) | INL, nominal | DNL, nominal |
|---|---|---|---|
| tt | 95.0 uA | 0.012 | 0.0024 |
| slow_cold | 73.1 uA | 0.012 | 0.0023 |
| fast_hot | 114.1 uA | 0.014 | 0.0028 |

All in units of one step. Without mismatch the output resistance of the units and switches is all that bends the line, because extraction adds no wire resistance. A first version of the bench held the tails at a fixed voltage and gave 0.0001 to 0.0002 of a step nominal and 0.067 at worst over the samples (sample 4 at slow_cold); the doublet load lets the tail level move by the VBE change over the code range, which is what raises the nominal figure. Over the 30 samples at each corner (`signoff sim signoff/dac.toml dacinl --samples 30`, commit of this paragraph) the INL lies between 0.016 and 0.077 of a step, worst in sample 4 at slow_cold, and at fast_hot between 0.017 and 0.051. Each code's operating point starts from zero, and at fast_hot one sample's did not converge at code 29 until the emitter and tail nodes were given a starting level (`.nodeset` at 0.6 V).

## Channel with the extracted DAC

The figures below come from `signoff sim` runs on the branch that drew the cell (its cells as in commit d1f0644, the modulator extracted) with a `layout` key for `dac` in `signoff/mekvane.toml`, which made both DAC instances of the channel benches the extracted cell. The channel now simulates the folded netlist described under Simulation cost. `states` (`signoff sim`, `--samples 0`), the modulator extracted in both columns:

| Figure | Corner | Schematic DAC | Extracted DAC |
|---|---|---|---|
| `rms_phase_deg` | tt, -40 / 85 C | 2.73 / 3.18 | 2.62 / 3.01 |
| | slow_cold, -40 / 85 C | 3.79 / 4.58 | 3.65 / 4.41 |
| | fast_hot, -40 / 85 C | 2.20 / 2.56 | 2.09 / 2.49 |
| `rms_gain_db` | tt, -40 / 85 C | 0.510 / 0.509 | 0.493 / 0.497 |
| | slow_cold, -40 / 85 C | 0.599 / 0.564 | 0.595 / 0.565 |
| | fast_hot, -40 / 85 C | 0.474 / 0.445 | 0.456 / 0.438 |
| `avg_gain_db` | tt, -40 / 85 C | 1.12 / 0.71 | 1.21 / 0.78 |
| | slow_cold, -40 / 85 C | -0.38 / -0.90 | -0.33 / -0.85 |
| | fast_hot, -40 / 85 C | 2.40 / 1.71 | 2.57 / 1.80 |
| `rms_phase_wide_deg` | tt / slow_cold / fast_hot | 3.48 / 4.48 / 3.49 | 3.40 / 4.38 / 3.45 |

The rms phase falls by 0.07 to 0.17 degrees, the rms gain moves by 0.02 dB at most, and the average gain rises by 0.05 to 0.17 dB. The stretch row `rms_phase_wide` stays above its 4 degrees at slow_cold on both.

`trimstep` at tt (`signoff sim`, `--samples 0`):

| Figure | Schematic DAC | Extracted DAC |
|---|---|---|
| `switch_error_db` | 0.0069 | 0.0050 |
| `step_error_db` | 0.0090 | 0.0123 |
| `gate_line_tau_ns` | 1.37 | 1.45 |
| `trim_tau_ns` | 3.76 | 4.15 |
| `trim_span_db` | 6.31 | 6.34 |
| `dac_headroom_v` | 0.108 | 0.108 |
| state 0 ripple, 10 MHz part peak to peak | 0.001% | 0.028% |

The extracted run did not finish inside the bench's 30 minutes, so signoff printed no figures. The values in the right column are the bench's own lines in its `command.log`, which stop before the ripple of state 2. The gate line's 242 fF shows as 6% on its time constant, and every trim step settles within 0.013 dB in 25 ns against the budget of 0.03 dB. The ripple on the state 0 tone is twenty times that of the schematic and a sixth of the readout's 0.015 dB for logic-supply ripple; its path has not been traced.

## Simulation cost

The extracted netlist holds 292 devices where the schematic holds 72. Magic extracts each finger as a device of its own, the 36 dummies stay in the netlist with all terminals on `vss`, and the divider is five resistors. Together with 543 coupling capacitors, this doubled the time of every transient point of the channel: the first transient of `trimstep` took 7.0 minutes against 3.2 minutes on the schematic DAC in a run beside it, over the same 15,541 points. The long benches (`cal`, `function`) can be expected to take about twice as long.

`cal` at tt was then run twice side by side on commit 242854f (`signoff sim ... cal --corner tt --samples 0 -j 1`, one thread each, with two more runs on the machine): 27.1 minutes with the extracted DAC against 12.8 minutes with the schematic. A clean-clone CI run took 57 minutes with the schematic DAC, most of it `cal` and then `function` in turn, so with the extracted DAC it would come close to 110 minutes, against a target of 100 and a hard limit of 120. The channel therefore keeps the schematic DAC with its estimated wire loads, and `signoff/dac.toml` compares the layout with the schematic less those loads (`build/lvs/dac.sp`, made by `make layout`). The extraction shows the estimates to be low: the switch gates `b*` and `n*` carry 90 to 116 fF against 3 to 8 fF in the schematic, and the unit nodes `sa*` and `sb*` 45 to 132 fF against 3 to 18 fF. A floorplan with shorter tracks and fewer, wider switch fingers would cut both the capacitance and the device count.

The channel therefore kept the schematic DAC for a while. It now simulates the extraction with its parallel fingers folded: `layout/merge.tcl` reads Magic's netlist (`signoff extract signoff/dac.toml dac`) and writes `build/pex/dac.spice`, which `signoff/mekvane.toml` names as the cell's `extracted` netlist, so signoff still compares it with the schematic and with Magic's capacitance. Fingers with the same four nets (drain and source either way round), model and size become one device with `m` set to their count and the mean of their junction areas, which the kit's PSP model scales back exactly, and the kit divides their threshold and mobility mismatch by the square root of `m`, as separate fingers would average it. Its width and length mismatch (4 nm and 2 nm sigma) is drawn once for the folded device, a small pessimism for the 0.13 um switch fingers. Fingers whose four terminals all sit on one net are the shorted dummies, which carry nothing, and are dropped. Every capacitance is written unchanged. The netlist falls from 292 to 74 devices (182 fingers merged, 36 dummies dropped).

`cal` at tt with the folded DAC took 13.9 minutes (`signoff sim ... cal --corner tt --samples 0` on commit 19f4887, one thread, on a loaded machine), against 12.8 minutes with the schematic, and ended at code 7 with 0.097 dB of imbalance (0.059 dB with the schematic DAC). `states` at tt gave 2.66 deg, 0.494 dB and +1.01 dB of rms phase, rms gain and average gain against 2.80 deg, 0.508 dB and +0.93 dB with the schematic DAC (commits 19f4887 and f84dfd4, `signoff sim ... states --corner tt --samples 0`, run one after the other).

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| DRC TGO.e, twice, between the cascodes | the nmosHV cells' own thick-oxide regions stood 0.79 um apart | one region over the three devices |
| LVS refused the schematic: ideal element `cw_gcas` | the estimated wire loads cannot be drawn, and this one stood with the cascodes, apart from the other 26 | all 27 removed from `cells/dac.sp`; the extracted netlist replaces them |
| first cut: 2457 fF of wiring, `b0` coupled 12 to 25 fF to each output and dump | the capacitor stood beside the array, so every track crossed 60 um more, and each switch row's tracks lay in order of use, a switch gate between an output and a dump | capacitor moved to the top, the output, dump and keeper gate tracks first and a gap before the gates, buses ordered |
| first cut: 2 cuts (0.8 mA) into each bit 4 bus and a 1.2 um `vdd` track for 4.3 mA | widths were set for the tracks and not for their crossings | bit 3 and 4 tracks and buses widened, `vdd` 2.4 um |
