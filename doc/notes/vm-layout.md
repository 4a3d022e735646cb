# Modulator layout

The modulator `vm` is drawn by `layout/vm.py` from the kit's SG13_dev cells (npn13G2, rppd, cmim), placed one at a time, with its own wires. `make layout` writes `build/gds/vm.gds` and `make layout-png` draws `doc/vm-layout.png`. The load inductors stay outside the cell. `signoff/vm.toml` checks the cell (DRC, LVS, extraction) and holds its one row, the gain per unit of tail current at codes 12, 22, 29 and 31 within 5% (`vmgain`).

![vm layout](../vm-layout.png)

## Floorplan

The cell is 140.4 um wide and 106.0 um high (14,882 um²). Four columns of ten npn13G2 rows, 7.5 um apart, stand 21 um apart: from the left the I dummy cell, the I cell, the Q cell and the Q dummy cell. In every column the six doublet transistors fill the lower rows and the four quad transistors the upper rows.

| Row | Device | Emitters | Collector | Base | Emitter |
|---|---|---|---|---|---|
| 9 | q2 | 8 | outn | ni | cip |
| 8 | q4 | 8 | outp | ni | cin |
| 7 | q3 | 8 | outn | pi | cin |
| 6 | q1 | 8 | outp | pi | cip |
| 5 | a2 | 8 | cip | ip | ti_a |
| 4 | b3 | 8 | cin | in | ti_b |
| 3 | a3 | 4 | cin | in | ti_a |
| 2 | b1 | 4 | cip | ip | ti_b |
| 1 | b2 | 8 | cin | in | ti_b |
| 0 | a1 | 8 | cip | ip | ti_a |

The names are those of the I cell. The Q cell and the dummy cells use their own nets in the same places, and the dummy quads' collectors go to `vdd`. The two decoupling capacitors of each half sit at its outer edge, `ni` below `pi`, with their bottom plates on one Metal5 sheet tied to the `vss` bar. The load resistors sit at the top centre above the two output lines, and `vdd` runs on TopMetal1 across the top, fed by the dummy quads' collectors.

| Port | Layer | Place |
|---|---|---|
| `ip`, `in` (`qp`, `qn`) | Metal4 | bottom edge, outer and inner base tracks of the I (Q) column |
| `ti_a`, `ti_b` (`tq_a`, `tq_b`) | Metal4 | bottom edge, tail tracks of the I (Q) column |
| `di_a`, `di_b` (`dq_a`, `dq_b`) | Metal4 | bottom edge, tail tracks of the dummy columns |
| `pi`, `ni` (`pq`, `nq`) | Metal5 | sign lines between the capacitors and the dummy columns |
| `outp`, `outn` | Metal5 | output lines at the top centre |
| `ldp`, `ldn` | Metal3 | top edge, above the loads |
| `vdd` | TopMetal1 | top |
| `vss` | Metal1 | bar along the bottom edge |

## Symmetry

The script draws the Q half in distance from the vertical axis and gets the I half by mirroring x, transistors included, so the two Gilbert cells are mirror images and every I wire has the length of its Q counterpart. Extraction confirms it: every I net has the capacitance of its Q net to the last digit (`ip` and `qp` 23.7 fF each, `cip` and `cqp` 32.7 fF).

Each doublet is interdigitated up its column (a b b a b a). The large devices of each side share a centroid (a1 and a2 at rows 0 and 5, b2 and b3 at rows 1 and 4), and weighted by emitters the `ip` side and the `in` side lie at rows 2.4 and 2.6. The two small devices are shifted 4.2 um sideways, so that each lies under the three tracks it needs. Each quad is common-centroid along its column: the `cip` pair at rows 6 and 9 and the `cin` pair at rows 7 and 8 share row 7.5.

## Wiring

Six Metal4 tracks run over each column, and every terminal reaches its track through one stack of cuts where the two cross. There are no Metal3 lines along the rows. The collector strip of each transistor is strapped on Metal2 for its current, 0.475 um clear of the emitter plate, and the base strip is tapped by a single cut a layer. The doublet region's tracks are, from the outer side, `ip`, `ti_b`, `cip`, `cin`, `ti_a` and `in`; above the split they are `pi`, `ni`, `cip`, `cin`, `outp` and `outn`. The dummy columns' base tracks join the real ones on Metal5.

The collectors and tails are sized for the 4.3 mA of the Q path at trim code 15, from the kit's limits at 105 C (Metal2 to Metal5 2 mA/um, Via 0.4 mA a cut, TopMetal1 15 mA/um, rppd 1.2 mA/um).

| Path | Metal | Carries at most | Rated |
|---|---|---|---|
| tail and output tracks | Metal4, 2.2 um | 2.15 mA | 4.4 mA |
| `cip`, `cin` tracks | Metal4, 1.4 um | 2.15 mA | 2.8 mA |
| output lines | Metal5, 3 um | 3.65 mA | 6 mA |
| one terminal's stack | 9 to 12 cuts a layer | 2.15 mA | 3.6 mA |
| load heads | 24 cuts a layer, 4 um of Metal1 | 3.65 mA | 4.0 mA |
| dummy collectors to `vdd` | Metal4 4.8 um, 15 TopVia1 | 4.3 mA | 9.6 mA |

## Extraction

Magic extracts 514 fF of wiring capacitance in all (`vm.wiring_fF`). The nets of the I half:

| Net | Estimate in the schematic | Extracted |
|---|---|---|
| `ip`, `in` | 10 fF | 23.7, 23.3 fF |
| `cip`, `cin` | 8 fF | 32.7, 33.6 fF |
| `dip`, `din` | 8 fF | 33.7, 34.7 fF |
| `outp`, `outn` | 20 fF | 39.5, 36.4 fF |
| `ti_a`, `ti_b` | none | 20.6 fF each |
| `pi`, `ni` | none | 25.8, 27.3 fF |

`outp` and `outn` share 9.5 fF, and `cip` couples 5.6 fF to `ti_a`. The body of each load resistor is extracted as a net of its own (`net_0_6_84`, `net_n4_6_84`) that has 2.7 fF of capacitance and no DC path, which the simulation accepts.

## Checks

`signoff run signoff/vm.toml -j 2` passes in 16.5 s of wall time: DRC with no errors in the kit's KLayout deck, LVS with 46 devices and 22 ports matched, and extraction. The cell's schematic `cells/vm.sp` has lost its estimated wire loads and is otherwise unchanged.

`vmgain` feeds the I path alone: the I tails get code times 96.8 uA (PTAT) split over the two doublet halves, the I dummy tails the other 31 - code units, the Q dummy tails 31 units and the Q tails none. It prints the spread of gain per unit current and, for information, the spread of the output phase over the four codes.

| Netlist | gm spread, tt / slow_cold / fast_hot | phase spread | full-scale gain, tt |
|---|---|---|---|
| extracted | 2.35 / 3.11 / 1.90 % | 15.4 / 16.8 / 14.0 deg | 2.30 dB |
| schematic, no wire loads | 4.56 / 5.51 / 3.92 % | 13.4 / 14.9 / 11.9 deg | 2.60 dB |
| schematic with the former estimates | 4.08 / 4.98 / 3.50 % | 14.1 / 15.6 / 12.6 deg | 2.50 dB |

The row passes at every corner on the extracted netlist, but partly for the wrong reason. The capacitance at `cip` and `cin` lowers the gain at small codes, where the quads' emitters are slowest, and so offsets the emitter-resistance loss at large codes. The transistors alone miss the row at slow_cold (5.51%), and the same capacitance widens the phase spread by about 1.4 degrees (see [tail-current-phase.md](tail-current-phase.md)).

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| LVS refused the schematic: ideal elements `cw_cip` and 13 more | the estimated wire loads are ideal capacitors, which cannot be drawn | removed from `cells/vm.sp`; the extracted netlist replaces them |
| DRC V4.a and V4.b, 24 each, on the `outn` line | the Q load's Metal4 stub covers the Q `outn` track, and both drew their own Via4 array there | the stub's array alone |
| DRC TV1.d, twice, at the top of the `ni` riser | TopMetal1 enclosed the upper TopVia1 by 0.37 um | riser extended by 0.5 um |
| DRC M5.c1, 6, at the end of the `outn` line | the stub's Via4 array reached past the end of the line | line extended to 4.8 um from the axis |
| first cut: 1108 fF of wiring, `ip` 84 fF, `cip` 78 fF, `outp` 70 fF | every terminal had a full-width Metal3 line, 0.33 um from the next terminal's line and crossed by all six tracks (`ip` to `ti_a` alone 14 fF) | one stack of cuts a crossing, collector straps moved off the emitter plate, the small devices shifted under their tracks: 514 fF |
