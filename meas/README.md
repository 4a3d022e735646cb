# Measurement procedures

The `meas` namespace turns ngspice output into the figures that the benches print. It is loaded with `source meas/meas.tcl` from the project root, or with `package require meas` once `meas/` is on `auto_path`. Every procedure raises a Tcl error whose message starts with `meas::` and its own name when an input is missing, garbled or out of range, so a bench script run by `tclsh` exits non-zero instead of printing a figure.

## Data from ngspice

A bench writes its vectors with `wrdata FILE vector ...` after `set wr_singlescale` and `set wr_vecnames`. ngspice 45 then writes a line of vector names and one row for each point, the scale first. A complex vector takes two columns under the same name, real part then imaginary part.

| Procedure | Result |
|---|---|
| `meas::read_wrdata file` | dict from vector name to a list of values, the scale first; a complex vector gives `{re im}` pairs |
| `meas::vector data name` | one vector of that dict, with an error naming the vectors present |

The reader refuses a file that holds more than one block of rows, repeats the scale column (`wr_singlescale` not set) or names a vector twice. Every field must be a finite decimal number, so `nan` and `inf` fail.

## State tables

A state table holds one line `state freq_hz re im` for each state and frequency, where `re im` is the complex transducer gain. Text after `#` is a comment. Every frequency must carry states 0 to 15 exactly once.

| Procedure | Result |
|---|---|
| `meas::read_table file` | dict from frequency (written `%.15g`) to the 16 gains as `{re im}`, state 0 first |
| `meas::make_table rows` | the same from a list of `{state freq re im}` rows |
| `meas::write_table file table` | the table written back in the file format |
| `meas::frequencies table` | the frequencies in rising order |
| `meas::gains table f` | the 16 gains at `f`, matched within a relative 1e-9 |
| `meas::phases table f`, `meas::levels table f` | the 16 phases in degrees and levels in dB |

## Figures

| Procedure | Figure |
|---|---|
| `meas::rms_phase table f` | rms over states 1 to 15 of the phase relative to state 0 less 22.5 degrees a state, each wrapped to (-180, 180], in degrees |
| `meas::rms_gain table f` | rms over the 16 states of the level less the mean level, in dB |
| `meas::avg_gain table f` | mean of the 16 levels, in dB |
| `meas::imbalance table f` | magnitude of the level of state 4 less that of state 0, in dB |
| `meas::balance_split tone_i tone_q gain_i gain_q` | `{split_db tone_db small_db}`: the q over i level in dB at the calibration tone (amplitudes of states 0 and 4) and at small signal (complex gains), and the magnitude of their difference |
| `meas::state_shift table_a table_b f` | `{phase_deg gain_db}`, the largest move of any state between two tables |
| `meas::step_error phases` | largest error of the 16 steps from state k to state k + 1 (15 to 0 included) against 22.5 degrees |
| `meas::worst table command fmin fmax` | largest value of `command table f` over the table's frequencies in the band |
| `meas::lowest table command fmin fmax` | smallest value over the band |
| `meas::worst_at table command fmin fmax ?-highest\|-lowest?` | `{value frequency}` of the largest or smallest value |
| `meas::largest values`, `meas::smallest values` | extreme of a list of numbers |
| `meas::figure name value` | the line `name = value` with the value written `%.6g` |

The band includes its edges within a relative 1e-6 and must contain at least one frequency of the table. Helpers for complex values (`cmag`, `cphase`, `cdb`, `csub`, `cscale`, `cdiv`), `wrap` and `angle_difference` are public too.

## Tone by DFT

`meas::tone times values f0 tstart tstop` returns `{amplitude phase_deg}` of `f0` in a transient signal, with the phase that of `cos(2 pi f0 t + phase)`. The window is the largest whole number of cycles that ends at `tstop` and starts no earlier than `tstart`. The samples are joined by a natural cubic spline, and the spline's product with the complex exponential is integrated exactly, so the uneven time grid of ngspice needs no resampling. On a grid of about 20 points a cycle the amplitude is good to about 0.01% and the phase to about 0.01 degree. The window must lie inside the data, hold at least one cycle and 8 samples a cycle on average, and no time step in it may exceed a quarter period.

## Waveforms in time

| Procedure | Result |
|---|---|
| `meas::at times values t` | value at `t` by straight-line interpolation; `t` must lie inside the data |
| `meas::crossings times values threshold rising\|falling` | every time at which the waveform crosses the threshold in that direction |
| `meas::strobe_windows times hold strobe threshold before after` | `{t_before t_after}` around the rising edge of every strobe, `before` ahead of it and `after` behind it |
| `meas::ripple times values f0 tstart tstop` | amplitude of `f0` in the window, fitted together with a straight line |

`meas::strobe_windows` is how a held reading is taken: at the end of its hold, just ahead of the comparator's strobe and its kickback, and once more after the strobe to see what the kickback did. It fails when a strobe comes before any hold, after its hold has ended, so soon after the hold began that the reading would fall before it, or too close to the end of the data, and when there is no strobe at all. `meas::ripple` reads a slow ripple on a reading that is still settling. A line removed on its own first would take part of the tone with it (a sine over one period has a linear part), so the line and the tone are fitted together by weighted least squares.

## DAC linearity

The `dacinl` bench echoes one line `dac_code CODE I_A I_B` for each code, the two halves' output currents in uA.

| Procedure | Result |
|---|---|
| `meas::code_currents text count` | the summed current of codes 0 to count - 1 in order; a code that is missing, repeated or out of range, a line without exactly two currents and a current that is no finite number fail |
| `meas::inl currents` | largest distance of any code from the line through the first and the last code, in steps of that line |
| `meas::dnl currents` | largest step between neighbouring codes less one step of the same line, in the same units |

Both fail when the last code's current is not above the first's, so a DAC whose codes run backwards gives no figure.
