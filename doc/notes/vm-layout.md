# Modulator layout

The modulator `vm` is drawn by `layout/vm.py` from the kit's SG13_dev cells (npn13G2, rppd, cmim), placed one at a time, with its own wires. `make layout` writes `build/gds/vm.gds` and `make layout-png` draws `doc/vm-layout.png`. The load inductors stay outside the cell, between `vdd` and the output lines. `signoff/vm.toml` checks the cell (DRC, LVS, extraction) and holds its one row, the gain per unit of tail current at codes 12, 22, 29 and 31 within 5% (`vmgain`).

![vm layout](../vm-layout.png)

## Floorplan

The cell is 155.6 um wide and 121.0 um high (18,828 um²). Four columns of twelve rows, 7.5 um apart, stand 24.8 um apart: from the left the I dummy cell, the I cell, the Q cell and the Q dummy cell. In every column the doublet units fill the eight lower rows, two to a row, and the four quad transistors the upper rows.

Each doublet device is built from four separate units (see the schematic). Every row of the doublet region holds one large unit of four emitters and one small unit of one emitter of the same pair. The large unit of pair a and the small unit of pair b lie on the outer half of the column, 5.6 um from its centre, and the other two on the inner half.

| Rows | Unit | Emitters | Half | Collector | Base | Emitter |
|---|---|---|---|---|---|---|
| 0, 3, 5, 6 | pair a, large | 4 | outer | cip | ip | ti_a |
| 0, 3, 5, 6 | pair a, small | 1 | inner | cin | in | ti_a |
| 1, 2, 4, 7 | pair b, small | 1 | outer | cip | ip | ti_b |
| 1, 2, 4, 7 | pair b, large | 4 | inner | cin | in | ti_b |
| 8 | q1 | 8 | centre | outp | pi | cip |
| 9 | q3 | 8 | centre | outn | pi | cin |
| 10 | q4 | 8 | centre | outp | ni | cin |
| 11 | q2 | 8 | centre | outn | ni | cip |

The names are those of the I cell. The Q cell and the dummy cells use their own nets in the same places, and the dummy quads' collectors go to `vdd`. The two decoupling capacitors of each half sit at its outer edge, `ni` below `pi`, with their bottom plates on one Metal5 sheet tied to the `vss` bar. The load resistors sit at the top centre above the two output lines, and `vdd` runs on TopMetal1 across the top, fed by the dummy quads' collectors.

| Port | Layer | Place |
|---|---|---|
| `ip`, `in` (`qp`, `qn`) | Metal4 | bottom edge, base tracks of the I (Q) column |
| `ti_a`, `ti_b` (`tq_a`, `tq_b`) | Metal4 | bottom edge, outer and centre tail tracks of the I (Q) column |
| `di_a`, `di_b` (`dq_a`, `dq_b`) | Metal4 | bottom edge, tail tracks of the dummy columns |
| `pi`, `ni` (`pq`, `nq`) | Metal5 | sign lines between the capacitors and the dummy columns |
| `outp`, `outn` | Metal5 | output lines at the top centre |
| `ldp`, `ldn` | Metal3 | top edge, above the loads; tied to `vdd` in the channel |
| `vdd` | TopMetal1 | top |
| `vss` | Metal1 | bar along the bottom edge |

## Symmetry

The script draws the Q half in distance from the vertical axis and gets the I half by mirroring x, transistors included, so the two Gilbert cells are mirror images and every I wire has the length of its Q counterpart. Extraction confirms it: every I net has the capacitance of its Q net to the last digit (`ip` and `qp` 30.8 fF each, `cip` and `cqp` 38.3 fF, extraction of commit b4e59f7).

The two pairs of each doublet are interleaved up the column in the order a b b a b a a b, so both pairs have their centroid at row 3.5. The large and the small unit of a pair share each of its rows, so the pair is common-centroid along the column. Across the column it is not: a pair's large units lie 11.2 um from its small units, and the `ip` side of the doublet (20 emitters) lies wholly on the outer half, the `in` side on the inner half. The two pairs mirror each other across the column centre. Each quad is common-centroid along its column: the `cip` pair at rows 8 and 11 and the `cin` pair at rows 9 and 10 share row 9.5.

## Wiring

Seven Metal4 tracks, 2.8 um apart, run over the doublet rows of each column. From the outer side they are `ti_a`, `ip`, `cip`, `ti_b`, `cin`, `in` and `ti_a` again. Each unit lies under the three tracks it needs, or beside them. A large unit reaches all three through its own plates. A small unit reaches its base track directly and its collector and emitter tracks through Metal2 extensions of its collector strap and emitter plate, at most 3 um long. In a b row the emitter extensions of the two units meet under `ti_b` and share one stack. The two `ti_a` tracks of a column are joined on a Metal3 bar, 1.4 um wide, below the first row, and only the outer one leaves the cell.

Above the doublets six tracks run over the quads: `pi`, `ni`, `cip`, `cin`, `outp` and `outn`. The `cip` and `cin` tracks step 1.4 um towards the column centre on a short Metal4 jog between the two regions. Every terminal reaches its track through one stack of cuts. There are no Metal3 lines along the rows. The collector strip of each transistor is strapped on Metal2 for its current, 0.475 um clear of the emitter plate. The collector strip of a single-emitter unit lies 0.2 um lower in the kit's cell, so its cut comes down with it, and its strap stops 0.245 um above the emitter plate. Both are Metal2 lines wider than 0.39 um, side by side over the unit's width of 1.85 um, where the kit's rule Mn.e asks for 0.24 um. The base strip is tapped by a single cut a layer. The dummy columns' base tracks join the real ones on Metal5.

The collectors and tails are sized for the 4.3 mA of the Q path at trim code 15, from the kit's limits at 105 C (Metal2 to Metal5 2 mA/um, Via 0.4 mA a cut, TopMetal1 15 mA/um, rppd 1.2 mA/um). A doublet unit carries at most a quarter of its pair's current.

| Path | Metal | Carries at most | Rated |
|---|---|---|---|
| tail and output tracks | Metal4, 2.2 um | 2.15 mA | 4.4 mA |
| `ti_a` bar | Metal3, 1.4 um, 12 cuts a side | 2.15 mA | 2.8 mA |
| `cip`, `cin` tracks and jogs | Metal4, 1.4 um | 2.15 mA | 2.8 mA |
| small unit's extensions | Metal2, 1.4 um | 0.54 mA | 2.8 mA |
| output lines | Metal5, 3 um | 3.65 mA | 6 mA |
| one terminal's stack | 9 to 12 cuts a layer | 2.15 mA | 3.6 mA |
| dummy collectors to `vdd` | Metal4 4.8 um, 15 TopVia1 | 4.3 mA | 9.6 mA |

## Loads

Each load is an rppd resistor of 1 um by 7.4 um (2 kohm) from `outp` or `outn` up to `ldp` or `ldn`, at the top centre above the output lines. The tank inductors outside the cell carry the quads' DC from `vdd` into the output lines, so the resistors carry signal current alone, tens of microamperes.

## Extraction

Magic extracts 626 fF of wiring capacitance in all (`vm.wiring_fF` of `signoff run signoff/vm.toml` on commit b4e59f7), against 514 fF with the doublet devices drawn whole (the layout as it stood before commit dbe4e14). The nets of the I half, from the same two extractions:

| Net | Extracted | With the devices whole |
|---|---|---|
| `ip`, `in` | 30.8, 30.8 fF | 23.7, 23.3 fF |
| `cip`, `cin` | 38.3, 37.7 fF | 32.7, 33.6 fF |
| `dip`, `din` | 39.2, 38.7 fF | 33.7, 34.7 fF |
| `outp`, `outn` | 38.6, 36.3 fF | 39.5, 36.4 fF |
| `ti_a`, `ti_b` | 34.6, 29.7 fF | 20.6 fF each |
| `pi`, `ni` | 26.2, 27.7 fF | 25.8, 27.3 fF |

`outp` and `outn` share 9.1 fF. `ti_a` carries 4.9 fF more than `ti_b` for its second track and bar. The body of each load resistor is extracted as a net of its own (`net_0_6_99`, `net_n1_6_99`) that has no DC path, which the simulation accepts.

The netlist that signoff writes from the extraction does not keep the small units apart. It writes each group of four single-emitter units as one device of four emitters (a trial with two units of two emitters gave the same), while it keeps the four-emitter units apart, so a simulation of it draws one area for each small doublet device. `layout/vm.py` therefore lists every unit it draws in `build/gds/vm.units`, and `layout/units.tcl` writes each npn13G2 of the extraction as those units, with every capacitance unchanged (`build/pex/vm.spice`, made by `make layout`). It fails where the emitters of the drawn units and of the extraction differ on any three nets. The channel's benches simulate that netlist, and signoff matches it against the schematic and Magic's capacitance.

## Checks

`signoff run signoff/vm.toml -j 3` passes in 26 s of wall time: DRC with no errors in the kit's KLayout deck, LVS with the 22 ports matched and the parallel units of each doublet device compared as one device, and extraction. The cell's schematic `cells/vm.sp` carries no estimated wire loads.

The kit's deck misses its rule Mn.e between two wide lines. Run alone on two Metal2 lines 1.5 um wide, 0.215 um apart over 1.85 um, it reports nothing, while it reports a 1.5 um line beside a 0.3 um line. Its M1.e has the same form and was not tried. `make spacing` checks M1.e and Mn.e (Metal2 to Metal5) on `vm` and `dac` with `layout/spacing.drc`, which checks every edge against the edges of the wide parts, and `make test` runs it ahead of sign-off. Neither cell had an error there in the clean-clone run on commit 375b4df.

`vmgain` feeds the I path alone: the I tails get code times 96.8 uA (PTAT) split over the two doublet halves, the I dummy tails the other 31 - code units, the Q dummy tails 31 units and the Q tails none. It prints the spread of gain per unit current and, for information, the spread of the output phase over the four codes.

| Netlist | gm spread, tt / slow_cold / fast_hot | phase spread | full-scale gain, tt |
|---|---|---|---|
| extracted | 2.28 / 3.02 / 1.83 % | 16.3 / 17.6 / 14.9 deg | 3.57 dB |

These figures come from `signoff run signoff/vm.toml` on commit b4e59f7. With the 300 ohm loads the extracted cell gave 2.35 / 3.09 / 1.92 % and 2.32 dB, and the transistors alone missed the row at slow_cold (5.36%), because the capacitance at `cip` and `cin` lowers the gain at small codes, where the quads' emitters are slowest, and so offsets the emitter-resistance loss at large codes (see [tail-current-phase.md](tail-current-phase.md)).

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| LVS refused the schematic: ideal elements `cw_cip` and 13 more | the estimated wire loads are ideal capacitors, which cannot be drawn | removed from `cells/vm.sp`; the extracted netlist replaces them |
| DRC V4.a and V4.b, 24 each, on the `outn` line | the Q load's Metal4 stub covers the Q `outn` track, and both drew their own Via4 array there | the stub's array alone |
| DRC TV1.d, twice, at the top of the `ni` riser | TopMetal1 enclosed the upper TopVia1 by 0.37 um | riser extended by 0.5 um |
| DRC M5.c1, 6, at the end of the `outn` line | the stub's Via4 array reached past the end of the line | line extended to 4.8 um from the axis |
| extracted netlist of the split doublets: each group of four single-emitter units written as one device of four emitters | signoff's netlist writer merges parallel units of one emitter, and of two in a trial, while it keeps units of four apart | `layout/units.tcl` writes the drawn units back into the extracted netlist |
| first cut: 1108 fF of wiring, `ip` 84 fF, `cip` 78 fF, `outp` 70 fF | every terminal had a full-width Metal3 line, 0.33 um from the next terminal's line and crossed by all six tracks (`ip` to `ti_a` alone 14 fF) | one stack of cuts a crossing, collector straps moved off the emitter plate, the small devices shifted under their tracks: 514 fF |
