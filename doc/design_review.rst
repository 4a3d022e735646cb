Design review
=============

The plan was reviewed before design work began, by reviewers who had only the requirements and the plan and worked concrete cases through it. Each finding below names its failing case, its severity, the fix that the design carries and the test or run of this project that covers it. Where the covering test is not built yet, the row says so, and the part stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Decoding state 5 as magnitudes 29/12 with cos negative gives 157.5 degrees instead of 112.5. Six states are wrong and the rms phase error is 40 degrees, because sign bits only mirror a vector.
     - blocks the design
     - The decoder in ``rtl/ctrl.sv`` swaps the magnitudes in the odd quadrants and follows the full 16-state table.
     - The ``function`` bench, which steps the channel through the 16 states with the logic acting and holds every step to 22.5 degrees within 11.25. The logic bench with its own angle check, and the planted logic fault, are not built yet (pending).
   * - 2
     - Calibration ends up to 375 ns after reset release, so a 450 ns run leaves under 5 ns a state.
     - breaks the function rows
     - ``cal`` (about 500 ns) and ``function`` (about 840 ns, one state a clock) are separate benches, and each sets its time-out.
     - ``function`` fails unless 16 windows were measured and the last two 19-cycle windows of every state agree within 0.5 degree. The CPU time of both runs is recorded in the README.
   * - 3
     - A bias that only just meets the start-up row is 24% low at the I reading after a fast supply ramp and an early reset release, and the loop leaves up to 1.1 dB.
     - breaks the imbalance row in use
     - Reset is released at least 2 us after vdd has entered and stays within 2.3 to 2.7 V, with the bias settled (datasheet rule). Every transient starts from a converged operating point and fails when ngspice falls back to a transient one.
     - The ``startup`` row at every corner and both ramps. ``cal`` prints the movement of the DAC reference gate between reset release and the end of the run (``bias_gate_release_mv``). ``bench::run`` rejects a log that shows a transient operating point.
   * - 4
     - With an emitter resistance of 28.5/Nx ohm, rE times gm is 0.33 at full scale for Nx = 1, so gm follows I/(1 + kI), the 22.5 degree state moves by 3 degrees and the modulator loses 2.4 dB.
     - breaks avg_gain
     - The doublet devices are Nx = 16 and 4 (rE times gm about 0.08 at full scale) and the filter absorbs their input capacitance.
     - The ``vmgain`` bench, the modulator alone by AC, prints the gain per unit of tail current at codes 12, 22, 29 and 31 and their spread (``gm_spread_pct``: 4.0% at tt, 4.9% at slow_cold, 3.4% at fast_hot). No row runs it, so it is run with ``signoff sim`` and not gated. ``states`` prints ``avg_gain_db`` on the schematic.
   * - 5
     - Gain follows gm times the load in parallel with 50 ohm; at the slow resistor corner the PTAT current drops 10% and costs 0.7 dB.
     - degrades the gain margin
     - Gain is budgeted at the worst corner, and the ``budget`` bench reports where each dB goes.
     - ``states`` at slow_cold and fast_hot, each at -40 and 85 C (``avg_gain`` row).
   * - 6
     - A MOS square-law detector reads 35 to 80 mV at the output level of the calibration tone, below the comparator's offset for 0.1 dB.
     - blocks the design
     - The detector is an npn13G2 squarer against a no-signal replica, mirrored onto a 9 kohm load.
     - The ``detector_reading`` row at every corner (``cal.min_reading_mv``).
   * - 7
     - At slow_cold with the filter driving I 1 dB harder than Q, the doublet compresses differently at the tone, and the trim leaves 0.57 dB at small signal.
     - breaks the imbalance row
     - The trim search in ``states`` and ``supply`` uses short transients at the calibration tone, as the loop does; the filter's I/Q drive is printed.
     - ``cal`` at every corner and over mismatch prints ``drive_imbalance_db`` beside ``imbalance_db``.
   * - 8
     - A delta-VBE core with a pmos diode on one collector gives VCE of 1.64 to 1.84 V at 2.7 V.
     - breaks the vce row
     - The bias core collectors sit under cascodes, and the bias and detector follow the headroom rules.
     - The ``vce`` row, over every npn13G2 of ``channel_core`` with the bias and detector, at every corner.
   * - 9
     - At 2.3 V and 85 C a quad with five times the current of the small doublet device has 98 mV more VBE, and the lower pair's VCE falls to 0.35 V.
     - degrades margin
     - Quad bases at vdd - 0.40 V, quads Nx = 8 so their VBE stays within about 30 mV of the doublet's.
     - ``states`` prints the operating-point VCE of every npn13G2, and ``min_vce_v``, at both temperatures of each corner.
   * - 10
     - With no tone the comparator's offset decides all four bits alike, the code ends at 0 or 15 and ``cal_done`` rises with nothing flagged.
     - degrades margin
     - ``cal_sat`` is raised with ``cal_done`` when the final code is 0 or 15, an imbalance beyond the trim range. With no tone the decisions rest on the readout's offset and noise, so ``cal_sat`` is not assured.
     - Not covered yet: the logic bench with no tone and with a 4 dB imbalance is not built (pending).

Findings of the second review
-----------------------------

A second reading of the plan and the specification, with nothing simulated, raised three more cases. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Imbalance written as the signed ratio of the state 4 and state 0 gains passes a Q path that is 3 dB weak. Without the half-step raise of the I reading, which the plan gave to no block, the search also leaves Q 0 to 0.4 dB low, and the signed figure hides it.
     - breaks the imbalance rows
     - ``meas::imbalance`` returns the magnitude of the level difference in dB, for the trimmed and the untrimmed figure. The half step is made by the trim itself: the bias takes a 5-bit code {trim, trim_half}, and the logic holds ``trim_half`` low during every Q reading and high in use, so the comparison is made half a step below the code that is kept and the residual is within plus or minus 0.2 dB.
     - The tcltest suite (Q low by 3 dB and Q high by 3 dB both give 3 dB). ``cal`` and ``states`` print the magnitude. The bias's ratio table in ``doc/bias.md`` shows 0.17 to 0.24 dB for each step of the 5-bit code.
   * - 12
     - With a 100 us supply ramp and ``rst_n`` released 2 us after vdd reaches 90%, the calibration runs near 2.12 V, where the lower pair of the modulator is out of headroom, and the trim is kept for use at the full supply.
     - breaks the imbalance row in use
     - The datasheet rule is that ``rst_n`` stays low until at least 2 us after vdd has entered the range 2.3 to 2.7 V and stays within it, with the bias settled. The startup row stays as it is.
     - The rule is stated in the README's port table. The ``cal`` bench starts settled at the corner's supply, which the rule guarantees; no run covers a user who breaks it.
   * - 13
     - The 10 MHz ripple period is four clocks and the Q readings are two clocks apart, so every reading falls at the same two ripple phases. A bench whose ripple starts at zero on a clock edge can place them all on zero crossings and never see the ripple.
     - degrades the imbalance margin
     - ``cal`` and ``function`` set the ripple's phase at the I hold (``ripple_deg``, 90 by default, which puts every hold on a ripple peak). ``make cal-ripple`` runs the calibration at 0 and 90 degrees. The imbalance budget gets a ripple entry (below).
     - ``cal`` in CI at the peaks; ``make cal-ripple`` for both phases, a longer run recorded in the README.

The imbalance budget after trim is now 0.2 dB of quantisation (half the local step), 0.1 dB of comparator offset and hold error, 0.1 dB of compression difference at the tone, and 0.1 dB of ripple on the readings, 0.5 dB in all.

Findings of the review of the first channel on transistors
-----------------------------------------------------------

The first channel on transistors was read as a design review: every netlist, the benches, the logic and the full run, with the held readings, the DAC gate line and the trim bits of the typical ``cal`` run read point by point. Its calibration made the balance worse than none. Its findings are L1 to L9; L10 and L11 were found later, on the trimmed channel, and are kept in the same table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Each strobe pulled the held readings down by about 0.2 V within 3 ns, and the I hold came back 9 mV lower after every strobe, so the reference fell by 0.3 dB during the search.
     - breaks the imbalance row
     - Buffers stand between the holds and the StrongARM's input pair (``det`` and ``cmp``), so a strobe no longer reaches the hold capacitors.
     - ``cal`` prints the held readings just before and 5 ns after every strobe (``kick_mv``, ``kick_db``) and the I reading's drift over the search (``hold_drift_mv``); the ``cmp`` and ``det`` benches.
   * - L2
     - The tracked detector output carried about 25 mV of the 10 MHz logic-supply ripple, because the clamp and the hold switches had their wells on ``vddl``; holds at different ripple phases differed by up to 1 dB.
     - breaks the imbalance row
     - The detector output, its holds and their switches' wells are on ``vdd`` and ``vss``; the hold controls are translated to the vdd domain inside ``det``. A second path of the same ripple was found in the DAC: its steering switch gates were driven from ``vddl`` and moved every tail current by 3% peak to peak, so the switch gates of both DACs and of the trim are now driven from a clean rail ``vsw`` made in the bias (``doc/notes/switch-gate-ripple.md``).
     - ``cal`` prints the 10 MHz part of the tracked output over the last ripple period before the I hold (``ripple_mv``, ``ripple_db``); ``make cal-ripple`` at 0 and 90 degrees, recorded in the README.
   * - L3
     - The switch from state 0 to state 4 kicked the I DAC's gate line by 43 mV through the drains of the switched units, with a 17 ns recovery, and the first Q readings were taken far too high.
     - breaks the imbalance row
     - Steering DAC units, so no code change moves a unit's drain or the gate line; the logic waits two clocks in state 4 before its first Q hold; keepers hold idle tails and dumps.
     - ``trimstep``: the Q level 50 ns after the switch against its settled level (``switch_error_db``) at every corner, recorded in ``doc/notes/trim-settling.md``.
   * - L4
     - A trim step reached the Q DAC through 1.6 uA trim fingers and a mirror with about 1700 um2 of gate, 20 to 50 ns to settle against a 25 ns clock.
     - breaks the imbalance row
     - Trim fingers of 0.7 to 0.9 uA into a diode under a cascode, a mirror of small 2u/1u fingers, and a source follower on each DAC gate line, so one pole of 1.3 to 1.5 ns lies between a trim bit and the units.
     - ``trimstep``: the Q level 25 ns after each trial step (``step_error_db``), the gate line's and the trim path's time constants, at every corner.
   * - L5
     - Over mismatch, the AC and no-signal decks of ``cal`` placed the control buffers ahead of ``channel_core``, so their devices drew other mismatch than the transient: the five samples' figures belonged to other chips.
     - makes the mismatch rows meaningless
     - Every deck places ``channel_core`` ahead of the control buffers, as the whole channel does, and the no-signal level comes from the same run.
     - Every deck echoes the bias core's emitter node (``xbias.e2``), which moves by millivolts from one sample to the next, and every bench fails where two decks at one supply differ by more than 10 uV (``bench::check_chip``).
   * - L6
     - ``cal`` read its held readings 2 ns before ``cal_done``, inside the last strobe's kickback, and reported 199 and 135 mV.
     - wrong figure
     - Each reading is taken 0.5 ns before its strobe, at the end of its hold, against the operating point of the same run before the tone.
     - The tcltest cases of ``meas::strobe_windows`` (a reading ahead of its strobe and inside its hold, and the failures for a swapped hold and strobe, a strobe after its hold and a missing strobe); ``cal``.
   * - L7
     - The planted fault of DAC bit 4 built from 15 units hits both DAC instances alike and moves rms gain by 0.003 dB, so it cannot be caught.
     - a fault that tests nothing
     - It stays as a listed miss. A caught circuit fault, the Q DAC's code bus wired in reverse order in the channel top, is added.
     - The fault entries of ``signoff/mekvane.toml``; the bit-4 fault is listed in ``signoff/pending``.
   * - L8
     - Average gain fell 1.3 to 1.9 dB from cold to hot and reached -3.37 dB at ss, 2.3 V and 85 C.
     - breaks avg_gain
     - The buffer's bias lost its PTAT rise to base currents through a 5 kohm resistor as beta fell with temperature; a helper transistor now supplies every base. The buffer's and the modulator's loads add gain at no current: 148 ohm in the buffer and 3 nH tanks with 2 kohm across them in the modulator since L10 (``doc/gain-budget.md``).
     - ``states`` at every corner and both temperature ends (``avg_gain``); the ``budget`` bench at slow_cold and 85 C.
   * - L9
     - No feedback loop's stability was shown, though the bias's delta-VBE core with its mirror and the ``vbl`` shunt regulator are loops.
     - missing row
     - Each loop carries a 0 V probe at its cut (``vloop_*``), including the DAC gate-line drivers' local loops and the buffer's bias helper.
     - The ``stability`` bench (Tian's method), the smallest phase margin at every corner.
   * - L10
     - The trim balances the -15 dBm tone, where I and Q compress unequally; one mismatch chip kept 0.64 dB at small signal.
     - breaks the imbalance row
     - Doublet units, tank loads with lower drive, the filter's I drive 0.5 dB under Q.
     - ``balance_split`` rows of ``cal``.
   * - L11
     - Held-code check outside the project's benches: fast devices at 2.7 V, trimmed at -40 C, miss the imbalance row at 85 C.
     - limits the imbalance row
     - None; the README says a trim holds at its temperature.
     - No bench.

Findings of the review of the revised plan
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A first trial step of 1.6 dB with a 17 ns gate-line recovery leaves 0.37 dB one clock later.
     - breaks the imbalance row
     - Follower-driven gate lines with time constants of 1.3 to 1.5 ns.
     - ``trimstep`` reports the 8 to 12 and 8 to 4 steps at every corner.
   * - P2
     - Equal reference fingers over a 2:1 span give steps of 0.29 to 0.56 dB, and an I reference at code 8 leaves Q a range of -2.7 to +3.3 dB.
     - breaks the imbalance row and the range
     - The lower bits move fingers from the reference diode to the output, so the steps stay within about 5% over the segment; the top bit is a fixed ratio of 51/32; the I reference is the Q chain fixed at mid-range in dB (``doc/notes/trim-steps.md``).
     - ``trimstep`` prints the trim span and the largest and smallest steps at every corner; the model's ``trim_span`` row once the model exists (pending).
   * - P3
     - gm times rE compresses the gain span, so a 6.0 dB current span gives about 5.45 dB of gain span, and code 15 needs headroom for the largest Q current.
     - breaks a row
     - Current span near 7.5 dB (the top ratio 4.05 dB instead of 3.2), since the measured slope of gain over current is 0.83 to 0.92.
     - ``trimstep`` (``trim_span_db``, ``dac_headroom_v``) at every corner; ``vce``.
   * - P4
     - The readout took 0.2 dB while the budget gave it 0.1 dB.
     - breaks the imbalance row
     - Budget closed at 0.23 dB of quantisation, 0.1 dB of readout and 0.15 dB of compression difference.
     - ``cal`` prints its readout lines; ``imbalance`` and ``imbalance_mismatch``.
   * - P5
     - A hold that absorbs the kick by size alone is about 34 pF and cannot track in a clock; the comparator's own offset is not cancelled by comparing I with Q.
     - breaks the imbalance row if chosen
     - Buffers between holds and comparator; the offsets of the comparator and both buffers share 0.04 dB at 3 sigma.
     - The ``cmp`` bench's offset over fixed-seed samples; ``cal`` over the five samples.
