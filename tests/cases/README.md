# Test cases

These inputs are written by the project. The real ngspice data comes from `rc.cir`, a 100 ohm and 1 pF low-pass run with `ngspice -b rc.cir` in this directory under ngspice 45. It writes `rc_ac.txt` and `rc_tran.txt` with `wr_singlescale` and `wr_vecnames` set, and `rc_scales.txt` before `wr_singlescale` is set. The state tables are written by `tclsh make_tables.tcl`, and the other `wrdata_*.txt` files are hand-made copies of the ngspice layout with one fault each.

| File | Contents |
|---|---|
| `ideal.table` | 9.5 GHz, state k at 100 + 22.5 k degrees with 3 degrees more on odd states, level -2 + 0.1 k dB |
| `doubled.table` | as `ideal.table`, with state 5 placed 45 degrees past state 4 and the later states following it |
| `swapped.table` | as `ideal.table` with every phase step reversed, so the states run clockwise |
| `band_bad_first.table` | 8.5 to 10.5 GHz, perfect quadrature with the Q path off by +5, -3, +1, -0.5 and +6 dB |
| `band_bad_last.table` | 10.5 to 8.5 GHz with states in falling order, Q path off by -5, +3, -1, +0.5 and -6 dB |
| `missing_state.table` | `ideal.table` without state 7 |
| `repeated_state.table` | `ideal.table` with state 3 given again on line 10 |
| `state_range.table` | `ideal.table` with state 15 numbered 16 |
| `garbled.table` | `ideal.table` with a letter O inside the numbers of state 6 |
| `short_row.table` | `ideal.table` with the imaginary part of state 2 left out |
| `comments_only.table` | comments and a blank line |
| `wrdata_empty.txt` | an empty file |
| `wrdata_header_only.txt` | vector names and no rows |
| `wrdata_no_names.txt` | rows without the line of vector names |
| `wrdata_short_row.txt` | a row one field short |
| `wrdata_garbled.txt` | a letter g inside a number |
| `wrdata_nan.txt` | a complex point written as `nan` |
| `wrdata_time_twice.txt` | a transient vector written twice |
| `wrdata_repeated.txt` | a complex vector named again after another vector |
| `wrdata_blank.txt` | two blocks of rows separated by a blank line |
| `units_extracted.spice` | an extracted doublet pair and quad, the four single-emitter units of the small device joined into one nx=4 device |
| `units_drawn.units` | the units drawn for it: two of four emitters, four of one and the quad of eight |
| `units_short.units` | as `units_drawn.units` with one single-emitter unit left out |
| `units_garbled.units` | an emitter count written as a word |
| `make_spacing.py` | writes the layouts of `tests/spacing.test` into its temporary folder, one for each case: two metal2 lines 1.5 um wide at 0.215, 0.235 and 0.245 um, a wide line beside a narrow one, two narrow lines, lines 0.40 and 0.38 um wide, runs of 1.1 and 0.9 um, three places in one layout, metal1 pairs and a metal5 pair |
