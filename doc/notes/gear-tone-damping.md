# Tone level lost to gear integration

## Symptom

The first `trimstep` run read every Q level 0.67 dB below the settled level of the same code, at every step.

## Cause

The sequence ran with `.option method=gear` and a 10 ps step limit, about ten points a cycle of 9.5 GHz, and the settled levels with gear and a 5 ps limit. Gear integration damps an oscillation that it samples this coarsely. A settled Q level at typical read -22.58 dB with gear at 10 ps, -21.93 dB with gear at 5 ps, -21.79 dB with gear at 2.5 ps, and -21.76 and -21.77 dB with trap at 10 ps and 5 ps.

## Fix

Every transient of `trimstep` runs trap with a 10 ps limit, and a level is compared only with one of the same settings. The I and Q paths do not lose the same amount, so a comparison of the two needs a finer step (see the note on tone levels and the integration step).
