# Logic-supply ripple on the DAC switch gates

## Symptom

With 50 mV of 10 MHz ripple on `vddl` behind the 1 nH bond wire and fixed codes, the channel's output amplitude at 9.5 GHz moved by 2.99% peak to peak at 10 MHz in state 0 and by 2.65% in state 2 (scratch design bench around `channel_core`, tt, schematic). The same ripple reaches the detector readings, whose budget for logic-supply ripple is 0.6 mV (0.015 dB).

## Cause

The code bits reached the steering switch gates straight from the logic's buffers, and their complements came from inverters on `vddl`. An on switch works as a source follower, so its source, which is the drain of its unit, followed the gate ripple. In state 0 the drain of the I DAC's bit 4 unit moved by 33 mV peak with the 50 mV of ripple, and the units' drain conductance turned that into a 10 MHz change of every tail current. The Q trim had the same path: its reference fingers are steered by switches whose gates were the trim bits and their `vddl` complements, so the Q full scale moved too. With only the DAC gates moved to a clean rail, state 0 (Q DAC at code 0) fell to 0.002% while state 2 still showed 0.119%, which the trim switches accounted for.

## Fix

The bias makes a switch gate rail `vsw` of its own. A PTAT current of ten fingers flows through an rppd resistor into a VBE multiplier (1.19 VBE), and the PTAT drop cancels the multiplier's temperature coefficient at about 1.2 V. The PTAT current is set by the core's rppd resistor, so resistor spread and drift cancel. A pmos source follower with a replica at the same current density buffers the reference, so the rail lands on it without a loop. Inside each DAC, every bit has two drivers on `vsw` that take the logic's `vddl`-level bit, one for the tail switch (after a small inverter) and one for the dump switch. Both have a strong pull-up and a weak pull-down, so in every pair the switch that turns on leads the one that turns off, as the complement inverters did before. Each DAC holds 5 pF of cap_cmim on `vsw` for the driver edges. A switch from state 0 to state 4, which changes every switch gate of both DACs, takes the rail down by 45 mV, and 19 ns later it is within 8 mV (scratch transient at tt). In the same switch the drain of a unit that changes over falls to 0.25 V at the least, against 0.11 V with the drivers on `vddl`. The trim bits and `trim_half` get the same pair of drivers in the bias. No switch gate of the DACs or of the trim is now connected to `vddl`, and the bit 4 unit's drain moves by 0.035 mV peak in the same run.

| Rail level (operating point of the bias with its start-up loads, schematic) | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, 2.5 V | 1.193 V | 1.196 V | 1.197 V |
| slow_cold process and supply | 1.202 V | 1.207 V | 1.210 V |
| fast_hot process and supply | 1.187 V | 1.188 V | 1.188 V |

Over twelve mismatch seeds of the same deck at tt the rail lay between 1.171 and 1.220 V. The rail stays below 1.32 V at every corner, so the switch gates stay within the lv rating. The rail bounds the gates only. The dump cascodes' gates sit at 0.8 vdd, so each DAC's dump node sits a VGS below that. At 2.7 V a DAC at code 31, which dumps no current, has its dump node at 1.40 V with tt devices at 27 C, 1.30 V with the slow_cold devices at -40 C and 1.49 V with the fast_hot devices at 85 C, and at code 22 (state 2) at 1.20 V with tt devices (operating points of `channel_core` with `vm` and `dac` extracted, a scratch run through `signoff sim` on commit d66881d). An off lv dump switch, whose gate is at 0, has that node across gate and drain, and the lv dump keepers have it across drain and source, so at a 2.7 V supply both see more than 1.32 V in both DACs with tt and fast_hot devices.

| 10 MHz amplitude ripple, peak to peak (tt, schematic) | State 0 | State 2 |
|---|---|---|
| gates on `vddl` | 2.99% | 2.65% |
| DAC gates on `vsw`, trim gates on `vddl` | 0.002% | 0.119% |
| DAC and trim gates on `vsw` | 0.002% | 0.002% |

`trimstep` prints the same figure as `ripple_pp_pct`, the larger of states 0 and 2, from the tone's level in 19-cycle windows across one ripple period. With the rail in place (schematic, `signoff sim`):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `ripple_pp_pct` | 0.0015 | 0.0031 | 0.0015 |
| `switch_error_db` | 0.0040 | 0.0057 | 0.0011 |
| `step_error_db` | 0.0062 | 0.0089 | 0.0026 |
| `trim_tau_ns` | 3.76 | 4.39 | 3.81 |
| `dac_headroom_v` | 0.108 | 0.116 | 0.062 |
| `trim_span_db` | 6.31 | 6.32 | 6.24 |
| `smallest_step_db` to `largest_step_db` | 0.410 to 0.438 | 0.406 to 0.439 | 0.383 to 0.438 |

The switch gates now sit near 1.2 V at every corner instead of at `vddl`, so the headroom at slow_cold fell from 0.170 V (gates at 1.08 V before), and at fast_hot (gates at 1.32 V before) the trim's steps spread from 0.397 to 0.419 dB to 0.383 to 0.438 dB, still inside 0.35 to 0.46 dB.
