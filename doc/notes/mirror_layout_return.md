# Mirror layouts, source return and matching

## 1 Design

Each mirror is one row of unit halves in the order ABCDEF FEDCBA between two dummies, bottom
devices next to the rail and cascodes above them. Every half returns its source through a stack
of six cuts of via1, via2 and via3 to a metal4 strap that covers the whole row, and the strap
meets the rail at one stack of four via2 and four via3 cuts at the centre of the source stacks,
where the rail port is labelled. The rail carries only the taps and the dummies. The gate lines
and the output tracks run in metal3 above the cascodes, and a rail-tied shield track, tied to
the strap at five places, lies between every two tracks. RC sits at the right end of the row
between two dummy segments of its own size, whose ends are both on the rail.

## 2 Source return drop table

Each layout script prints the drop from every half's source to the star point, with each half at
25 uA, which is twice the current of a unit at slow transistors with low RS, 125 C. The strap is
taken as a sheet of its drawn width, so that a half at distance d from the star point sees each
half j on its side through min(d, dj). The sheet and cut resistances are read from the extract
section of the kit's Magic technology description (SkyWater SKY130: Open Source rules and DRC),
typical style: metal4 0.047 ohm per square, via1 4.5 ohm, via2 and via3 3.41 ohm a cut. Each
source stack adds 1.887 ohm, the same for every half. The two tables are listed below, one line
per half.

| Half | pb_nmirror x (um) | Drop (uV) | Half | pb_pmirror x (um) | Drop (uV) |
|---|---|---|---|---|---|
| IN_A | 9.63 | 50.491 | IN0_A | 8.23 | 48.983 |
| OUT0_A | 16.95 | 50.387 | IN1_A | 14.15 | 48.909 |
| OUT1_A | 24.27 | 50.179 | OUT0_A | 20.07 | 48.760 |
| OUT2_A | 31.59 | 49.868 | OUT1_A | 26.00 | 48.538 |
| OUT3_A | 38.91 | 49.452 | OUT2_A | 31.91 | 48.242 |
| MON_A | 46.23 | 48.933 | OUT3_A | 37.84 | 47.871 |
| FEED0_A | 53.55 | 48.309 | MON_A | 43.76 | 47.426 |
| FEED1_A | 60.88 | 47.582 | MON_B | 49.67 | 47.426 |
| FEED1_B | 68.19 | 47.582 | OUT3_B | 55.59 | 47.871 |
| FEED0_B | 75.52 | 48.309 | OUT2_B | 61.52 | 48.242 |
| MON_B | 82.83 | 48.933 | OUT1_B | 67.44 | 48.538 |
| OUT3_B | 90.16 | 49.452 | OUT0_B | 73.36 | 48.760 |
| OUT2_B | 97.47 | 49.868 | IN1_B | 79.28 | 48.909 |
| OUT1_B | 104.80 | 50.179 | IN0_B | 85.19 | 48.983 |
| OUT0_B | 112.11 | 50.387 | | | |
| IN_B | 119.44 | 50.491 | | | |

The drops differ by at most 2.91 uV in pb_nmirror (strap 82.8 um wide) and 1.56 uV in
pb_pmirror (strap 93.8 um wide), against 10 uV. Rows nmirror_return and pmirror_return hold
that difference, read from the printed table by the return bench of each mirror's configuration.
The 0.6 um rail fed by one label, which this strap replaces, moved the outputs by up to 0.42%
in a resistance extraction of the signed-off layouts, made once outside the project's flow.

## 3 Vias

Every via on a current path has two cuts or more: the cascode drains onto their tracks, the
gate contacts, the input drain joined to the bottom gate line, and both ends of RC. The counts
below come from the GDS of `make layout`, with cuts within 0.46 um of each other counted as one
via.

| Layer | pb_nmirror cuts | Vias | Single-cut | pb_pmirror cuts | Vias | Single-cut |
|---|---|---|---|---|---|---|
| via1 | 662 | 79 | 8 | 522 | 71 | 8 |
| via2 | 204 | 69 | 0 | 180 | 61 | 0 |
| via3 | 160 | 47 | 0 | 138 | 40 | 0 |

The eight single cuts of each mirror tie the two dummies' gates, sources and drains to the rail
and carry no current. The signed-off pb_nmirror had 58 single via1 and 40 single via2 cuts.

## 4 Coupling

The coupling capacitances below come from `signoff extract` of each configuration
(capacitance only). Each output couples alike to its mirror's MB gate line (bottom_gate), where
in the signed-off layouts ISNK0 coupled 5.64 fF against 0.17 fF for the other sinks, and ISRC0
7.74 fF against 3.26 fF.

| Output | Cascode gate line (fF) | MB gate line (fF) | Largest to another output (fF) |
|---|---|---|---|
| ISNK0 | 4.687 | 0.192 | 0.304 |
| ISNK1 | 4.658 | 0.167 | 0.305 |
| ISNK2 | 4.647 | 0.166 | 0.305 |
| ISNK3 | 4.640 | 0.166 | 0.306 |
| MONN | 4.640 | 0.166 | 0.469 |
| PBIAS, two units | 9.279 | 0.332 | 0.469 |
| ISRC0 | 3.176 | 0.197 | 0.217 |
| ISRC1 | 3.160 | 0.166 | 0.251 |
| ISRC2 | 3.154 | 0.165 | 0.284 |
| ISRC3 | 3.151 | 0.165 | 0.318 |
| MONP | 3.151 | 0.165 | 0.318 |

The coupling to the cascode gate line lies along each cascode's drain strip and is the same for
every output.

## 5 Order, taps and well

Each layout script writes the column order it drew (order.txt beside the layout) and a flat
extraction with device positions. The order check (`tclsh layout/order.tcl`, also run by the
measurement tests) reads each cascode's output net from that extraction by position, requires
every column to drive the same net as its mirror image about the row centre at the mirrored
position, and compares the result with the written order. The planted fault column_order draws
ABCDEF ABCDEF, which still passes DRC, LVS and the mirror bench, and the check stops it.

The tap columns are strapped in metal1 with contacts along their length, broken only at the gate
contact rows, and the N-well of pb_pmirror reaches 2 um past the cascode diffusion.

Both mirrors pass DRC in KLayout and Magic and match in netgen (`signoff run` of each mirror's
configuration). Their areas are 12,362 um2 (pb_nmirror, eight units) and 10,445 um2
(pb_pmirror, seven units).
