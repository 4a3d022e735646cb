# Tone levels and the integration step

## Symptom

At a -35 dBm tone, where nothing compresses, the short tone transients of `channel_core` put state 4 0.25 dB higher against state 0 than AC does at the same code (tt, code 7, `vm` and `dac` extracted). The trim searches of `states` and `supply` compared those levels, and the balance split at the calibration tone could not be told from the error.

## Cause

Both integration methods distort a 9.5 GHz tone sampled at 5 to 10 ps, and they distort the filter's two branches differently. The I branch (series inductor into R parallel C) loses level as frequency rises, while the Q branch (series R into L parallel C) is flat at the centre. Trap keeps the amplitude of an LC network but warps its frequency to tan(pi f h) / (pi h), 3% high at a 10 ps step, which takes about 0.26 dB from I against Q. Gear damps the oscillation instead, and unevenly between the two branches.

| Tone transient, -35 dBm, tt | Q over I, tone | Q over I, AC | Difference |
|---|---|---|---|
| gear, 5 ps (the trim searches' setting) | +0.156 dB | -0.097 dB | 0.253 dB |
| trap, 10 ps, reltol 3e-3 (the `cal` and `function` setting) | +0.174 dB | -0.097 dB | 0.271 dB |
| trap, 10 ps, trtol 1 | -0.002 dB | -0.097 dB | 0.095 dB |
| trap, 5 ps | -0.030 dB | -0.097 dB | 0.067 dB |
| gear, 2.5 ps | -0.031 dB | -0.097 dB | 0.066 dB |
| trap, 2 ps | -0.086 dB | -0.097 dB | 0.011 dB |

The error falls with the square of the step, as the warp does.

## Fix

`bench::tone_level` runs trap with a 2 ps step. The level is settled within 0.005 dB one nanosecond after the tone starts, so the run is 2.5 ns long and the level is taken over 1.4 to 2.5 ns, about the cost of the former 4 ns run at 5 ps.

The whole-channel transients of `cal` and `function` keep trap at 10 ps. At tt with the present cells (commit dbe4e14) the loop's held readings at 10 ps were 449.3 mV (I) and 470.5 mV (Q), and at 5 ps 466.1 and 471.7 mV, so at 10 ps the loop sees I about 0.15 dB low against Q. Both runs ended at code 6 with 0.181 dB of imbalance. At 5 ps two of the five mismatch samples stopped at 263.56 ns on 'timestep too small' at the bias's gate-line drivers, one nanosecond after a clock edge, as had the cells before these at tt, so the loop's transient was left at 10 ps. A 4.9 ps step ran past 263.56 ns in sample 2, but a 10 ps run already takes about 30 minutes (eight at once on eight cores) and takes steps of 8.4 ps on average (tt, first 10 ns; design runs of `cal` on commit dbe4e14's cells, 2026-12-21), so 4.9 ps would take about 1.7 times the time points in each of the eight `cal` runs of CI; it was not taken, and its run over the five samples was not finished. The balance split is not touched by this: `cal` takes it from 2 ps tone transients and AC at the code the loop found, whatever step the loop ran at.
