# Bias cell, current DACs and level shifter

## Bias cell

`cells/bias.sp` holds the channel's references. A delta-VBE core compares one npn13G2 unit (`xq1`) with eight separate units (`xq2a` to `xq2h`) over a 2.2 kohm rppd resistor, which sets 25.8 uA in each side. The current is proportional to absolute temperature and inversely proportional to the rppd sheet resistance. An sg13_hv_pmos mirror on the gate `pg` copies it in unit fingers of 3.23 uA. The core legs and the `ib_buf` and `ib_det` legs place a 10u/2u device under a 20u/0.5u device on the same gate, so the lower device stays saturated without a cascode bias that would need a start-up of its own. Legs whose drain voltage hardly moves (`xmpcas`, `xmpv`, `xmpfq`, `xmpfi`) and the two `ib_ls` legs, whose drains sit within 0.25 V of each other, are single 10u/2u devices. The collectors of the eight units sit under an sg13_hv_nmos cascode whose gate is one VGS above one VBE, so no npn13G2 in the cell sees more than 0.85 V except `xqy` at the `ib_ls` pin (about 1.0 V) and the vbl shunt `xqv` (1.42 V).

The core also has a stable state at zero current. The start-up device `xstartup` pulls `pg` down while its gate `sg` is high. A 1 uA pull-up holds `sg` high until the base voltage of `xq1` turns `xmsense` on, which happens only once the core carries current. With `xstartup` removed (`tests/faults/bias_no_startup.patch`) the core does not start within the run at any corner with the fast ramp, nor at tt and slow_cold with the 100 us ramp. At fast_hot with the 100 us ramp, leakage starts it late and it settles 11.7 us after the supply reaches 90%, which still fails the 2 us row.

### Trimmed references

The Q reference is the I reference scaled by about 0.25 dB a step of the code c = 16 trim3 + 8 trim2 + 4 trim1 + 2 trim0 + trim_half. The loop's 4-bit code k gives c = 2k + trim_half, so in use a code step is about 0.5 dB of current. The trim has two segments.

Each reference starts from a leg of 15 `pg` fingers (48 uA) into a diode of 0.5u/2u sg13_lv_nmos fingers under a stacked hv diode (`gdacq`, `gdaci`), whose voltage biases a wide cascode over the summing node, so the summing fingers run at the diode's drain voltage. On the Q side the diode `dnq` has 52 fixed fingers and the sum `sumq` 71. trim2, trim1, trim0 and trim_half each move a group of 8, 4, 2 or 1 fingers from the diode to the sum through a pair of lv switches. The sum then follows (71 + n)/(67 - n) for n = 0 to 15. Because the numerator grows as the denominator shrinks, its steps in dB stay within a few percent of each other over the segment. Fingers added to the output alone, or taken from the diode alone, would give steps that change by about 1.4 to 1 over a segment of this span, more than the step limits allow (`doc/notes/trim-steps.md`). The finger counts make the steps grow by about 5% over the segment, which offsets part of the modulator's compression. Each bit drives its pair of switches through two drivers on the switch gate rail `vsw`, one for each side, with a strong pull-up and a weak pull-down, so a group joins its new node before it leaves the old one and no switch gate sees the ripple of `vddl`.

The top segment is a PMOS mirror from `qin` (57 fingers of 2u/1u) with 32 output fingers, and 19 more through the switch `xmqsw` when trim3 is high: 51/32, or 4.05 dB. With eight codes to a segment, this ratio must equal eight code steps, so it follows the step size. Trim3 reaches `xmqsw` through a ratioed inverter on vdd. Its pull-up `xmt3p` has its gate on vss. A pull-up on `pg` would carry the 2.5 V step of `trim3_n` into `pg` through its gate capacitance, and the core would take more than 60 ns to restore every output.

The I side is the same chain fixed at code 16: all 67 diode fingers on `dni`, 71 summing fingers, a 57-finger PMOS diode and 51 output fingers. Its current therefore sits at the midpoint of the Q range in dB (within 0.01 dB of the mean of codes 1 and 31), and the errors common to both chains divide out of the ratio. The two chains have separate diodes, so a trim step does not reach `iref_i`.

### Output drivers

Each DAC gate line carries about 4.4 pF of unit gates, keepers and wiring, and a current into it alone would settle in about 13 ns. Both pins are therefore driven by an sg13_hv_nmos source follower (`xmouti`, `xmoutq`). The follower's drop is copied by a replica follower (`xmcopy`, a third of the output device) loaded by one DAC unit (`xmload`). A DAC unit `xmsense` with its gate on the replica node sinks the mirror current through a level-shifting diode (`xmshift`), which keeps its drain at the replica voltage. This local loop sets the gate of both followers so that the replica unit carries the mirror current. The pin carries the two reference units of the DAC and a third unit in the cell (`xmextra`), so the output follower runs at the replica's density and the pin lands on the replica voltage. The third unit keeps the follower on and discharges the gate line after a step down.

### Level shifter reference and vbl

The level shifter reference `ib_ls` is the PTAT excess of a six-finger leg over a five-finger leg, plus a VBE/R current from `xqx` and `xrvbe`. Its temperature coefficients cancel, and it scales with 1/R, so a drop across an rppd resistor in `lshift` holds over temperature and process.

`vbl` is a shunt regulator. The VBE multiplier `xqv` with `xrva` and `xrvb` carries a PTAT offset current from `xqvp`, which makes the voltage flat over temperature. A 60-finger leg (203 uA at 27 C) feeds it, and a 4 pF cap_cmim decouples it.

### Switch gate rail

`vsw` feeds the switch gate drivers of both DACs and of the trim, so the ripple of `vddl` reaches no switch gate. Ten PTAT fingers (32 uA) flow through an rppd resistor into a VBE multiplier of 1.19 VBE (`xqra`, `xrma`, `xrmb`). The PTAT drop cancels the multiplier's temperature coefficient near 1.2 V, and because the PTAT current is set by the core's own rppd resistor, the drop does not move with the sheet resistance. A pmos source follower (`xmfol`, 32 times its replica `xmrep`) under a 103 uA pmos source buffers the reference without a loop. No current is taken from another on the way, so mismatch moves the rail by tens of millivolts only, where a first version that subtracted mirror currents lost hundreds (`doc/notes/switch-gate-rail-mismatch.md`). The rail lies at 1.187 to 1.210 V over the three corners at -40, 27 and 85 C, and at 1.171 to 1.220 V over twelve mismatch seeds at tt (operating points of the bias with the start-up bench's loads, schematic), below the 1.32 V that the lv gates allow. A state switch that changes every gate of both DACs pulls it down by 45 mV, and it is back within 8 mV 19 ns later.

The cell has 90 MOS instances.

### Ports

The order below is that of the subcircuit. Currents are sourced from vdd into the pin. Values are for 27 C at the typical corner.

| Port | Direction | Value | Load |
|---|---|---|---|
| `trim3` | in | 1.2 V logic, weight 16 | hv nmos gate |
| `trim2` | in | 1.2 V logic, weight 8 | lv switch and inverter gates |
| `trim1` | in | 1.2 V logic, weight 4 | lv switch and inverter gates |
| `trim0` | in | 1.2 V logic, weight 2 | lv switch and inverter gates |
| `trim_half` | in | 1.2 V logic, weight 1 | lv switch and inverter gates |
| `iref_i` | out | 97.1 uA, PTAT, pin driven at 0.56 to 0.65 V | I DAC gate line, two 4u/2u diodes and 4.4 pF |
| `iref_q` | out | `iref_i` times the ratio table below, pin driven at 0.51 to 0.77 V | Q DAC gate line, as `iref_i` |
| `ib_buf` | out | 100 uA, PTAT | buffer replica, pin at about 0.76 to 1.1 V |
| `ib_det` | out | 100 uA, PTAT | detector, pin at 0.6 to 1.8 V |
| `ib_ls` | out | 12.0 uA, zero temperature coefficient, scales with 1/R | `lshift` input diode |
| `vbl` | out | 1.41 V, sources up to 50 uA | modulator lower bases |
| `vsw` | out | 1.19 to 1.21 V, near-zero temperature coefficient | switch gate drivers of both DACs, 5 pF in each |
| `vdd` | supply | 2.3 to 2.7 V | |
| `vss` | supply | 0 V | |

### Measured figures

The DC figures come from operating points of the schematic at each corner with the loads of `benches/startup.sp`: two 4u/2u lv nmos diodes on each DAC gate line, an npn diode and 200 ohm on `ib_buf`, `ib_det` held at 1.2 V, and the level shifter's input diode on `ib_ls`. The reference currents are those of the two DAC diodes. They were run by hand and are not part of CI. The start-up figures come from `benches/startup.sp` and the trim figures from `benches/trimstep.tcl`, both run with `signoff sim`.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `iref_i` | 97.1 uA | 67.6 uA | 129.7 uA |
| `iref_q` at c = 17 | 99.9 uA | 69.5 uA | 133.3 uA |
| `ib_buf` | 99.7 uA | 70.4 uA | 132.0 uA |
| `ib_det` at 1.2 V | 99.6 uA | 70.3 uA | 131.8 uA |
| `ib_det` change from 0.6 to 1.8 V | -0.43% | -0.45% | -0.39% |
| `ib_ls` | 12.0 uA | 11.0 uA | 13.1 uA |
| `vbl`, no load | 1.411 V | 1.417 V | 1.401 V |
| `vbl`, 50 uA load | 1.395 V | 1.397 V | 1.389 V |
| `iref_i` and `iref_q` change for vdd from 90% to 100% | +0.73% | +0.86% | +0.65% |
| `ib_buf`, `ib_det` and `ib_ls` change for vdd from 90% to 100% | +0.13%, +0.13%, +0.07% | +0.12%, +0.13%, +0.06% | +0.12%, +0.13%, +0.07% |
| supply current of the cell, outputs excluded, c = 17 | 0.81 mA | 0.56 mA | 1.07 mA |
| `startup.settle_us`, 0.01 us ramp | 0.61 | 0.54 | 0.66 |
| `startup.settle_us`, 100 us ramp | 0 | 0 | 0 |

The gate lines and the trim are measured in the channel by `trimstep`, in state 4 at the -15 dBm tone. The line time constant is the -3 dB corner of the pin's impedance. The trim time constant is the decay of the Q gate line's distance from its final level between 5 and 10 ns after each trim step of the loop's sequence; it includes the bias chain, and the largest is on the step from code 8 to 4, where trim3 turns the top segment off.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `gate_line_tau_ns`, largest of `iref_q` at codes 0 and 15 and `iref_i` | 1.37 | 1.48 | 1.31 |
| `trim_tau_ns`, largest over the trim steps | 4.36 | 4.88 | 4.90 |
| `trim_tau_ns` of the other steps | 2.21 to 2.48 | 2.35 to 2.66 | 2.16 to 2.41 |

Ratio `iref_q`/`iref_i` in dB against c, with the loads above:

| c | tt | slow_cold | fast_hot | c | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| 0 | -4.023 | -4.023 | -4.022 | 16 | -0.004 | -0.002 | -0.005 |
| 1 | -3.777 | -3.776 | -3.777 | 17 | 0.242 | 0.245 | 0.241 |
| 2 | -3.531 | -3.530 | -3.531 | 18 | 0.488 | 0.491 | 0.486 |
| 3 | -3.284 | -3.283 | -3.285 | 19 | 0.735 | 0.738 | 0.732 |
| 4 | -3.037 | -3.035 | -3.038 | 20 | 0.982 | 0.986 | 0.979 |
| 5 | -2.789 | -2.787 | -2.791 | 21 | 1.230 | 1.234 | 1.226 |
| 6 | -2.541 | -2.538 | -2.543 | 22 | 1.478 | 1.483 | 1.474 |
| 7 | -2.291 | -2.288 | -2.294 | 23 | 1.727 | 1.733 | 1.723 |
| 8 | -2.041 | -2.036 | -2.044 | 24 | 1.978 | 1.985 | 1.972 |
| 9 | -1.789 | -1.784 | -1.793 | 25 | 2.229 | 2.237 | 2.223 |
| 10 | -1.537 | -1.531 | -1.541 | 26 | 2.482 | 2.490 | 2.475 |
| 11 | -1.282 | -1.277 | -1.288 | 27 | 2.736 | 2.744 | 2.729 |
| 12 | -1.027 | -1.020 | -1.033 | 28 | 2.991 | 3.000 | 2.983 |
| 13 | -0.770 | -0.763 | -0.777 | 29 | 3.248 | 3.257 | 3.240 |
| 14 | -0.511 | -0.504 | -0.518 | 30 | 3.507 | 3.516 | 3.498 |
| 15 | -0.250 | -0.243 | -0.258 | 31 | 3.768 | 3.777 | 3.757 |

A half step lies between 0.24 and 0.26 dB, and a code step in use (odd c) between 0.49 and 0.52 dB, at every corner. A code moves by at most 0.02 dB between corners. The table has not been run over mismatch.

Collector-emitter voltage of every npn13G2 at vdd = 2.7 V, in volts:

| Device | tt | slow_cold | fast_hot |
|---|---|---|---|
| `xq1` | 0.752 | 0.823 | 0.688 |
| `xq2a` to `xq2h` | 0.655 | 0.740 | 0.578 |
| `xqcas` | 0.716 | 0.795 | 0.645 |
| `xqx` | 0.722 | 0.787 | 0.659 |
| `xqy` | 0.951 | 1.007 | 0.899 |
| `xqv` | 1.411 | 1.418 | 1.401 |
| `xqvp` | 0.782 | 0.845 | 0.725 |

## Current DACs

`cells/dac.sp` is a 5-bit binary current DAC, placed twice in the channel. Its unit is a 4u/2u sg13_lv_nmos finger of 48.4 uA at 27 C on the gate line `iref`. Every bit is split into two halves, one for each doublet tail of the Gilbert cell, with 2^k fingers a half in one instance each, so a bit of 96.8 uA a unit draws its own mismatch over its whole area. Full scale is 31 units, 3.0 mA.

Each bit steers its units through a pair of lv switches, 2 um a finger, to the tail (`outa`, `outb`) while the bit is high and to the dump (`dumpa`, `dumpb`) while it is low. Every unit always conducts, its drain stays near the same voltage, and a code change does not reach the gate line. The dumps go to vdd through an hv nmos cascode on each half, whose gate sits at 0.75 vdd, so the dump node lies well above the dummy doublet's emitter and the dummy stays off. At code 0 the `zero` line pulls the cascode gates down and the dummy doublets, whose tails are the dump nodes, take all 31 units, so the filter sees an active doublet in every state. The dummies are not kept on at the other codes, because the filter's load growing with the code cancels most of the modulator's own phase change with its current (`doc/notes/dummy-doublet-phase.md`). The code bits arrive at `vddl` levels. Each bit has two drivers on the switch gate rail `vsw`, one for the tail switch (behind a small inverter) and one for the dump switch, both with a strong pull-up and a weak pull-down, so the dump switch opens late and closes early and a unit is never left without a path. With the gates on `vddl`, 50 mV of 10 MHz ripple there moved every tail current by 3% peak to peak (`doc/notes/switch-gate-ripple.md`).

The switch width sets the tail capacitance that the doublets see at 9.5 GHz, and the modulator's gain depends on it (`doc/notes/dac-tail-capacitance.md`). The switches are as wide as the series switches of the first DAC, so the modulator sees the tail it was designed with.

A tail or dump with no unit on it would float, and after a state switch it drifts for microseconds and moves the filter's load. A keeper of about 3 uA (0.5u/4u on the gate line) on each output holds an idle doublet at a fixed bias (`doc/notes/dac-tail-keepers.md`). A path at code 0 carries 6.1 to 6.6 uA, about 54 dB below full scale.

The gate line carries 4.37 pF at tt, 4.33 pF at slow_cold and 4.49 pF at fast_hot (AC of the DAC alone at 1 MHz, wiring included, by hand). The cell has 69 MOS instances.

The Q DAC's headroom at trim code 15 in use is its tail voltage less the output voltage at which the DAC alone, on the same gate voltage, loses 1% of its current (`trimstep`):

| Corner | Current at code 15 | `dac_headroom_v` |
|---|---|---|
| tt | 4.49 mA | 0.108 V |
| slow_cold | 3.05 mA | 0.116 V |
| fast_hot | 6.01 mA | 0.062 V |

The headroom figures are from `trimstep` with the switch gates on `vsw` (schematic). With the gates on `vddl` the slow_cold figure was 0.170 V, because `vddl` sits at 1.08 V there and the switch sources lay lower.

The output knee is set by the switch, whose gate is at `vsw`. With 4.3 mA forced at slow_cold (ss, 2.3 V, -40 C, by hand) the DAC loses 1% at 0.44 V and 3.6% at 0.35 V against its current at 0.55 V. That case does not arise in the channel, where the PTAT reference gives 3.05 mA at slow_cold and the tail sits at 0.56 V.

### Ports

| Port | Direction | Function |
|---|---|---|
| `outa`, `outb` | out | tail currents of the two doublet pairs, 1.5 mA each at full scale |
| `dumpa`, `dumpb` | out | the rest of the full scale, to vdd through the dump cascodes, or to the dummy doublets at code 0 |
| `iref` | in | gate line, from the bias follower |
| `c4` to `c0` | in | code, vddl logic, high steers the bit to the tail |
| `zero` | in | vddl logic, high at code 0: the dump cascodes turn off and the dummy doublets take the current |
| `vdd` | supply | dump cascodes and their gate divider |
| `vsw` | supply | switch gate drivers, from the bias |
| `vss` | supply | 0 V |

## Level shifter

`cells/lshift.sp` steers the quad bases of the two Gilbert cells. Each sign bit sets an sg13_hv level-shifting latch whose 10u/0.5u pull-downs flip it with a 1.08 V gate at -40 C, and vdd inverters drive the line switches. The second pull-down of each latch has its gate on vddl and its source on the sign bit, so it conducts while the bit is low and the latch needs no vddl inverter. The logic output sinks the current that flips the latch, about 0.1 V at slow_cold through a kit buffer, so this device is three times as wide as the first.

An on line is pulled up through a 3.9 kohm rppd resistor and held by a wide PMOS clamp to vss. The clamp gate comes from a replica, in which `ib_ls` flows through a 33 kohm rppd resistor from vdd and a diode of one eighth of the clamp width sits under it, at the current ratio of replica to on line. The drop is `ib_ls` times an rppd resistor, so the on level holds over temperature and process. The I and Q lines have separate replicas, so a swap of one pair does not move the other. An off line is pulled down through a switch by a PMOS follower on a second replica at 0.80 V. A 134 kohm rppd resistor from vdd to each line keeps the follower biased at half the replica current, because it is twice the replica resistor and sees the same 0.80 V.

The resistor alone settles the 1 pF decoupling of the quad bases too slowly. A 0.27 pF cap_cmim from the opposite switch gate of each line delivers about 0.4 V at the edge, and the clamp or the resistor removes the rest. The kick is sized for 1 pF of cap_cmim on each line, and must be resized if the modulator's decoupling changes.

The cell has 39 MOS instances.

### Ports

| Port | Direction | Function |
|---|---|---|
| `i_neg` | in | vddl logic, high when cos is negative, sinks the latch current while low |
| `q_neg` | in | vddl logic, high when sin is negative, as `i_neg` |
| `pi` | out | vdd - 0.40 V when `i_neg` is low, vdd - 0.80 V when high |
| `ni` | out | the opposite of `pi` |
| `pq` | out | as `pi`, from `q_neg` |
| `nq` | out | the opposite of `pq` |
| `ib_ls` | in | reference current from `bias` |
| `vdd` | supply | 2.3 to 2.7 V |
| `vddl` | supply | 1.08 to 1.32 V, gates only |
| `vss` | supply | 0 V |

### Measured figures

Each line pair drives two pairs of npn13G2 Nx = 8 quad bases whose emitters share a 1.5 mA tail, and each line has a 1 pF cap_cmim to vss. The reference comes from the bias cell. The sign bit is driven through 500 ohm with a 0.1 ns edge, and in the last settling row through a kit buffer (sg13g2_buf_2 on vddl) with four pairs of bases on each line as in `vm` (two tails at 1.5 mA, two at 1 mA). The figures come from hand runs of the schematic, an operating point and a 60 ns transient with one swap each way. Settling is measured on the line that rises.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| on level less (vdd - 0.40 V) | -5.2 mV | +1.1 mV | -6.9 mV |
| on level less (vdd - 0.40 V), 10 uA more on each on line | -13.9 mV | -7.5 mV | -15.5 mV |
| off level less (vdd - 0.80 V) | +8.4 mV | +26.1 mV | 0.0 mV |
| settling within 5 mV after a swap, line rising on `i_neg` high | 3.5 ns | 3.2 ns | 3.4 ns |
| settling within 5 mV after a swap, line rising on `i_neg` low | 1.5 ns | 3.4 ns | 1.8 ns |
| settling within 5 mV, kit buffer, four pairs of bases on each line, slower of the two lines | 3.2 ns | 5.0 ns | 3.4 ns |
| movement of the on Q line during an I swap | 0.09 mV | 0.05 mV | 0.10 mV |
| current from vdd, quad base currents included | 0.24 mA | 0.22 mA | 0.27 mA |
| current from vddl | below 10 nA | below 10 nA | below 10 nA |

The line that falls undershoots the off level by about 100 mV and returns to it within about 20 ns, because only the follower's bias current recharges the 1 pF. The off Q line moves by up to 5 mV during an I swap while the shared follower gate recovers. Neither matters to the gain, because an off base sits 0.4 V below the on base.
