# Mekvane

Mekvane is one channel of an X-band FMCW radar phase shifter on IHP SG13G2: a 9.5 GHz, 4-bit active phase shifter that trims its own I/Q balance at start-up. A cascode buffer matched to 100 ohm drives a second-order RLC quadrature all-pass filter. Its I and Q outputs feed two npn13G2 Gilbert cells with multi-tanh doublet lower stages, whose collector currents add in shared loads: 3 nH tank inductors that carry the DC and tune out the collector capacitance, each with 2 kohm across it. Two 5-bit steering current DACs set the I and Q tails as the cosine and sine of the state angle, and sign bits steer the quads through sg13_hv level shifters. At reset release a squaring detector with buffered track-and-hold branches, a StrongARM comparator and a successive-approximation loop in SystemVerilog trim the Q DAC's full scale until the 0 and 90 degree states give equal output.

```
 rfin_p/n -> buffer -> QAF -+- I -> Gilbert I -+
  100 ohm    cascode   80 ohm +- Q -> Gilbert Q -+-> LR tanks -> rfout_p/n (100 ohm)
                                  ^        ^   ^           |
                     DAC I -------+        |   +-- lshift <+-- i_neg, q_neg
                     DAC Q <- trim <- bias (PTAT, vsw)      v
 state[3:0], clk, rst_n -> ctrl (SAR + decoder) <- cmp <- det (buffered holds on cap_cmim)
```

## Results

The modulator (`vm`) and the DAC (`dac`) are drawn (`layout/vm.py`, `layout/dac.py`), and every channel bench simulates their extracted netlists (Magic, capacitance only, through `signoff`). The DAC's extraction is simulated with its parallel fingers folded back into one device each and its shorted dummies dropped (`layout/merge.tcl`, every capacitance kept), which keeps a `cal` run near the schematic's time (`doc/notes/dac-layout.md`). The modulator's is simulated with every npn13G2 written as the units that `layout/vm.py` drew (`layout/units.tcl`), because the extraction joins the four single-emitter units of each small doublet device into one device, which would draw one mismatch area for four (`doc/notes/vm-layout.md`). Every other block is a schematic (hand-written SPICE with estimated wire loads). There is no model yet. The figures below come from the clean-clone run of `.ci/run` of 2026-12-24 on commit 375b4df (`signoff run`, report in `build/signoff/mekvane/report.json`), which judged each row at tt (2.5 V, 27 C), slow_cold (ss, 2.3 V, wcs passives, -40 C) and fast_hot (ff, 2.7 V, bcs passives, 85 C), at both temperature ends where the row asks, and over five fixed-seed mismatch samples at tt for the mismatch rows. rms_phase, rms_gain and avg_gain are taken on the extracted core as the specification asks; signoff words every row as met on the schematic because the other blocks are schematics.

| Row | Limit | Worst figure | Where | Source and run |
|---|---|---|---|---|
| imbalance | at most 0.5 dB | 0.437 dB (tt 0.181, fast_hot 0.305) | slow_cold | schematic, `vm` and `dac` extracted, logic acting, `cal` |
| imbalance_mismatch | at most 0.5 dB | 0.451 dB (0.051 to 0.322 dB in the other four samples) | tt sample 5 | as above, `cal` |
| balance_split (project row) | at most 0.15 dB | 0.107 dB (tt 0.041, slow_cold 0.076) | fast_hot | as above, `cal` |
| balance_split_mismatch (project row) | at most 0.15 dB | 0.169 dB, not met (0.038 to 0.135 dB in the other four samples) | tt sample 2 | as above, `cal` |
| cal_time | at most 400 ns | 373.8 ns | every corner | as above, `cal` |
| detector_reading | at least 300 mV | 353 mV (449 mV at tt, 470 mV at fast_hot; 372 to 521 mV over the five samples, which no row judges) | slow_cold | as above, `cal` |
| untrimmed_imbalance (printed) | none | 0.678 dB at tt (0.026 to 1.42 dB over the corners) | tt | as above, `cal` |
| function_typical | at most 11.25 deg | 3.89 deg | tt | as above, `function` |
| function | at most 11.25 deg | 4.83 deg (3.89 deg at best) | slow_cold | as above, `function` |
| rms_phase | at most 7 deg | 4.08 deg | slow_cold, 85 C | schematic, `vm` and `dac` extracted, `states` |
| rms_phase_mismatch | at most 7 deg | 4.11 deg | tt sample 3 | schematic, `vm` and `dac` extracted, `states` |
| rms_gain | at most 0.8 dB | 0.631 dB | slow_cold, -40 C | schematic, `vm` and `dac` extracted, `states` |
| rms_gain_mismatch | at most 0.8 dB | 0.592 dB | tt sample 1 | schematic, `vm` and `dac` extracted, `states` |
| avg_gain | at least -2 dB | -0.74 dB | slow_cold, 85 C | schematic, `vm` and `dac` extracted, `states` |
| rms_phase_wide (stretch) | at most 4 deg | 3.64 deg | tt | schematic, `vm` and `dac` extracted, `states` |
| supply_step_phase | at most 1.5 deg | 0.98 deg | slow_cold | schematic, `vm` and `dac` extracted, `supply` |
| supply_step_gain | at most 0.3 dB | 0.092 dB | slow_cold | schematic, `vm` and `dac` extracted, `supply` |
| power | at most 55 mW | 44.4 mW | tt | schematic, `vm` and `dac` extracted, `power` |
| vce | at most 1.5 V | 1.428 V (1.420 V at tt, 1.411 V at fast_hot) | slow_cold at 2.7 V | schematic, `vm` and `dac` extracted, `vce` |
| startup | at most 2 us | 0.79 us (0 with the 100 us ramp) | fast_hot, 0.01 us ramp | bias with its loads, `startup` |
| stability | at least 45 deg | 59.1 deg (up to 65.7 deg), five loops | fast_hot | `stability` (Tian's method on every `vloop_*` probe) |
| ip1db (stretch) | at least -8 dBm | -12.6 dBm, not met | tt | schematic, `vm` and `dac` extracted, `compression` |
| noise_figure (printed) | none | 15.9 dB | tt | schematic, `vm` and `dac` extracted, `noise` (estimate from .noise) |
| gm_spread of `vm` alone (project row) | at most 5% | 3.02% | slow_cold | extracted `vm`, `signoff run signoff/vm.toml` (SIGNOFF PASS: DRC, LVS, extraction) |
| inl of `dac` alone (project row) | at most 0.5 step | 0.077 step | slow_cold sample 4 of 30 | extracted `dac` into doublet loads, `signoff run signoff/dac.toml` (SIGNOFF PASS: DRC, LVS, extraction) |

Planted faults in the same run: `q_bus_reversed` is caught by `rms_phase` (12.8 deg at slow_cold and 85 C), `bias_no_startup` by `startup` (18.0 us), and `dac_bit4_15_units` is not caught, as listed: both DACs lose the unit alike (worst rms_gain 0.626 dB with it, 0.631 dB without). Its patch draws the 15 units in the layout as well, and the fault's build remakes the DAC's GDS, LVS netlist and folded extraction. In `signoff/dac.toml`, `dac_unit_wrong_bit` (a bit-4 unit finger of the drawn DAC wired to bit 3's node) is caught by `lvs`.

Rows that are not met, and every part not built yet, are listed in `signoff/pending`, which CI prints. Design failures met on the way, with cause and fix, are notes under `doc/notes/`, the review findings and what covers each are in `doc/design_review.rst`, and the runs at the crossings of the specification's ranges are in `doc/crossed-corners.md`.

### Calibration readout

`cal` prints each line of the readout budget (0.1 dB in all). In the clean-clone run on commit bfe0ed5 (schematic, `vm` and `dac` extracted), at tt the largest change of a held reading across a strobe is 0.22 mV (0.37 mV at fast_hot), the I reading drifts by 0.004 mV over the search (0.046 mV at most over the corners and samples), and the 10 MHz ripple on the tracked detector output before the first hold is 0.17 mV (0.25 mV at most over the five samples). The ripple was 16 to 22 mV before the DAC's and the trim's switch gates moved from `vddl` to the clean rail `vsw` (`doc/notes/switch-gate-ripple.md`). Each trim step moves the output common mode by about 90 mV, which the squarer's AC-coupled bases used to pass on to the detector output, so the tracked reading still moved by 0.92 dB (tt) and 2.57 dB (slow_cold) in the last 5 ns before a Q hold. The squarer bases now sit on emitter followers and the track buffer takes its gate line from a quiet copy of the reference current: the settling line reads 0.040 dB at tt, 0.086 dB at slow_cold and 0.012 dB at fast_hot, and 0.028 to 0.069 dB over the five samples at tt (clean-clone run on bfe0ed5), so tt, slow_cold and four of the five samples miss the 0.03 dB line (`readout_settling` in `signoff/pending`, `doc/notes/readout-settling.md`). The comparator's preamplifier has 30u/2u loads with a 3 uA bleed in each diode, so it no longer carries an overdriven strobe into the next one (`doc/notes/comparator-overdrive.md`). `cal` also prints the comparator's inputs and the preamplifier output at each strobe, and counts the decisions that disagree with the sign of the buffered difference (`wrong_decisions`); `doc/notes/comparator-range.md` covers the input range.

`make cal-ripple` runs `cal` at tt with the 10 MHz ripple's phase at the I hold set to 0 and to 90 degrees (run of 2026-12-20 on commit d6b0e4d's cells, schematic with the extracted modulator):

| Ripple phase | Trim code | I reading | Q reading | Ripple on the tracked output | imbalance |
|---|---|---|---|---|---|
| 0 deg | 7 | 448.57 mV | 430.85 mV | 0.57 mV | 0.059 dB |
| 90 deg | 7 | 448.63 mV | 430.91 mV | 0.50 mV | 0.059 dB |

The two phases give the same code and readings within 0.06 mV.

### Run times

In the `signoff sim` run on commit 7550270, with about ten ngspice runs sharing eight cores, one `cal` run took 21 to 34 minutes of wall time on one thread, one `function` run 41 to 52 minutes, and one `states` run about 5 minutes a temperature. The whole run of these benches at every corner and sample took about 75 minutes. The wall time of each clean-clone run of `.ci/run` is kept below.

| Clean-clone run of `.ci/run` | Commit | Wall time | Verdict |
|---|---|---|---|
| 2026-12-20, empty HOME, sharing the eight cores with up to five runs outside CI during its first 40 minutes | b436080 | 4070 s (68 min) | SIGNOFF OPEN for the channel (every failure pending), SIGNOFF PASS for `vm`; `.ci/run` exit 0 |
| 2026-12-20, empty HOME | b6c4504 | 3391 s (57 min) | SIGNOFF OPEN for the channel (every failure pending), SIGNOFF PASS for `vm`; `.ci/run` exit 0 |
| 2026-12-21, empty HOME, sharing the eight cores with up to four runs outside CI | feeba2a | stopped after 2734 s (46 min) | no verdict: stopped by hand once `cal` at slow_cold had missed the met `imbalance` row (1.30 dB, with the split doublets) |
| 2026-12-21, empty HOME | ac28bf6 | 3554 s (59 min) | SIGNOFF PASS for `dac`, SIGNOFF OPEN for the channel (every failure pending), SIGNOFF PASS for `vm`; `.ci/run` exit 0 |
| 2026-12-21, empty HOME | 8937480 | 285 s, then stopped by its own failure | SIGNOFF FAIL for `dac`: with the doublet load, one operating point of `dacinl` (fast_hot sample 1, code 29) did not converge; `.ci/run` exit 2 |
| 2026-12-21, the landing check of that day's first stop | f84dfd4 | 3494 s (58 min) | passed; only the wall time and the exit were kept |
| 2026-12-21, empty HOME, sharing the eight cores with up to five runs outside CI | 4c1a7a6 | 5812 s (97 min) | SIGNOFF PASS for `dac`, SIGNOFF FAIL for the channel: with the extracted DAC, `vce` reached 1.537 V at fast_hot on the detector's replica cascode at the switch to state 4 (met row), and `imbalance_mismatch`, met, still stood on the pending list; `.ci/run` exit 2 |
| 2026-12-21, empty HOME | 6865c25 | 4239 s (71 min) | SIGNOFF PASS for `dac`, SIGNOFF OPEN for the channel (every failure pending), SIGNOFF PASS for `vm`; `.ci/run` exit 0 |
| 2026-12-21, CI of the commit handed in that night (not run here) | a9e45a7 | did not finish within CI's 7200 s: `make` was terminated while the channel's planted faults ran, after its rows had been judged; cause not found | no verdict |
| 2026-12-22, empty HOME | bfe0ed5 | 4128 s (69 min) | SIGNOFF PASS for `dac`, SIGNOFF OPEN for the channel (every failure pending), SIGNOFF PASS for `vm`; `.ci/run` exit 0 |
| 2026-12-22, empty HOME | ef59305 | 4195 s (70 min) | as on bfe0ed5, every figure the same; `.ci/run` exit 0 |
| 2026-12-22, empty HOME | c8d5c40 | 3358 s (56 min) | as on bfe0ed5, every figure of the channel the same; SIGNOFF PASS for `dac` and `vm`, SIGNOFF OPEN for the channel (every failure pending); `.ci/run` exit 0 |
| 2026-12-22, empty HOME | 27fdf81 | 3331 s (56 min) | as on c8d5c40, every figure of the channel the same; `.ci/run` exit 0 |
| 2026-12-22, the landing check of that day's last stop | b06887b | 3686 s (61 min) | passed; only the wall time and the exit were kept |
| 2026-12-24, empty HOME | 375b4df | 5653 s (94 min) | SIGNOFF PASS for `dac` and `vm`, SIGNOFF OPEN for the channel (every failure pending); with the modulator's single-emitter straps moved, function_typical 3.89 deg and function 4.83 deg, every other figure of the channel as on 27fdf81; the channel's rows took 4309 s and its faults 1148 s, and why the run took longer than the last ones was not looked into; `.ci/run` exit 0 |
| 2026-12-24, empty HOME | 2a77dee | 4897 s (82 min) | as on 375b4df, every figure the same; the channel's rows took 3995 s and its faults 666 s; `.ci/run` exit 0 |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at the typical, slow_cold and fast_hot corners of the locked limits, with fixed-seed mismatch where a row asks for it, checks the drawn modulator and the drawn DAC (DRC, LVS, extraction) in configurations of their own, plants the faults of `signoff/mekvane.toml` in copies of the project, and judges each figure. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is where the channel stands.

Its DRC runs the kit's KLayout deck, which misses the wide-line space rule Mn.e between two wide lines (`doc/notes/vm-layout.md`). `make spacing` (`layout/spacing.drc`) checks M1.e and Mn.e on both drawn cells as well, and `make test` runs it before `signoff`.

## Commands

On a fresh machine of this kind, two commands do everything:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and the layouts, then runs the whole channel at typical with its logic acting and prints its calibration (`cal`) and its 16 states one a clock (`function`) |
| `make test` | builds the logic and the layout from source, runs the tcltest suite of the measurement code and the wide-line space check of the drawn cells (`make spacing`), then `signoff run` whole on each configuration in `signoff/` |

`.ci/run` installs what it needs, prints the pending list and calls `make test`. Other targets: `make check` (the tcltest suite alone), `make layout` and `make layout-png` (the GDS of the modulator and the DAC with their LVS netlists, and the pictures `doc/vm-layout.png` and `doc/dac-layout.png`), `make cal-ripple` (the calibration with the 10 MHz ripple at its peaks and at its zero crossings on the detector holds), `make split-samples` (the balance at the calibration tone against small signal over twenty mismatch samples, `corners/samples.toml`) and `make crossed` (each block's shortest bench at the crossed corners, outside CI).

The project uses ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, KLayout, Magic and Netgen, tclsh 8.6 with tcllib and tcltest, and the IHP SG13G2 kit under `PDK_ROOT`, all present on the machine image; `.ci/run` installs Debian's `tcl`, `tcllib`, `make` and `patch` where they are missing.

## Channel ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| `rfin_p`, `rfin_n` | in | RF | 100 ohm differential input, AC coupled on chip |
| `rfout_p`, `rfout_n` | out | RF | collector outputs into a 100 ohm differential load |
| `vdd`, `vss` | supply | | 2.5 V (2.3 to 2.7 V) |
| `vddl` | supply | | 1.2 V logic (1.08 to 1.32 V) |
| `clk` | in | vddl | 40 MHz clock |
| `rst_n` | in | vddl | low holds reset; calibration starts at its release |
| `state[3:0]` | in | vddl | phase state, 22.5 degrees a step, taken on the rising clock edge |
| `cal_done` | out | vddl | high once the trim is final |
| `cal_sat` | out | vddl | the trim ended at code 0 or 15 (imbalance beyond the trim range). With no tone the decisions rest on the readout's offset and noise, so `cal_sat` is not assured |
| `trim[3:0]` | out | vddl | trim code, read back for test |

`rst_n` must stay low until at least 2 us after vdd has entered the range 2.3 to 2.7 V and stays within it, so that the bias has settled and the calibration runs at the supply that the channel will see. The calibration does not wait for the bias.

The trim holds the imbalance row at the temperature and supply at which it was taken. `cal` trims and judges each corner at its own temperature, and the code it finds moves with temperature (codes 6, 7 and 4 at tt, slow_cold and fast_hot in the `cal` runs of commit dbe4e14, `doc/notes/balance-split.md`). No bench of the project holds a code while the temperature changes. After a change of temperature across the full range a new calibration (a reset) may be needed: a held-code check outside the project's benches found that with fast devices at 2.7 V, a trim taken at -40 C does not hold the row at 85 C.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `buffer`, `qaf`, `vm`, `dac`, `lshift`, `bias`, `det`, `cmp`; `channel.sp` (top, included by benches) and `ctrl.sp` (the logic in d_cosim with kit buffers) |
| `models/` | lumped inductor with Q = 10 at 9.5 GHz |
| `rtl/` | `ctrl.sv` (decoder and calibration loop) and the d_cosim wrapper |
| `benches/` | ngspice decks and Tcl benches, one a figure group |
| `meas/` | Tcl measurement procedures; `tests/` their tcltest suite, `tests/cases/` its inputs, `tests/faults/` the planted faults |
| `layout/` | KLayout scripts that draw the modulator (`vm.py`) and the DAC (`dac.py`), picture a layout (`png.py`) and check the wide-line space rules (`spacing.drc`); `merge.tcl` and `units.tcl`, which write the extracted netlists that the channel simulates, and `extracted.tcl`, which reads them for both |
| `corners/` | the crossed corners, run by `make crossed` outside CI |
| `signoff/` | configurations (the channel, the drawn modulator and the drawn DAC), locked limits and the pending list |
| `doc/` | design review table, block notes and a note on each design failure |
