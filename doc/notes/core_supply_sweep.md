# Master current across the supply, plain core

The core's supply sweep was run before the mirrors were sized, on pb_core and pb_startup alone
in DC at slow and fast, at -40 C and 125 C, and at the crossings (slow transistors with low RS
at 125 C, fast transistors with high RS at -40 C). The plain K = 4 core moved 2.67% at tt,
27 C and 3.49% at slow, -40 C from 1.6 V to 1.98 V with MN2 0.47 V to 0.52 V above its knee,
against the 2% of the master_line row. Those figures come from DC sweep decks of the two
cells on their schematic netlists, run outside the project and not kept.

The table below is the master bench on the whole macro, run by `make sweep` and
`signoff sim signoff/pintail_bias.toml master --corner tt` on the schematic netlists of the
adopted core (PMOS units 15/7, MN units 12/5, RS 1/23.8). The master is read at 1.6 V and at
1.98 V after a 50 us ramp.

| Corner | Temp | Master at 1.6 V | Master at 1.98 V | Change |
|---|---|---|---|---|
| tt | -40 C | 8.18 uA | 8.47 uA | 3.54% |
| tt | 27 C | 10.07 uA | 10.36 uA | 2.82% |
| tt | 125 C | 12.56 uA | 12.84 uA | 2.23% |
| slow | -40 C | 6.87 uA | 7.13 uA | 3.78% |
| slow | 125 C | 10.43 uA | 10.67 uA | 2.30% |
| fast | -40 C | 10.24 uA | 10.57 uA | 3.30% |
| fast | 125 C | 16.06 uA | 16.42 uA | 2.20% |
| slow, low RS | 125 C | 16.70 uA | 17.09 uA | 2.34% |
| fast, high RS | -40 C | 6.72 uA | 6.96 uA | 3.55% |

The master stays inside 4 uA to 25 uA at every point, and the line change misses 2% at every
point. The attempts to close it, and the core that meets the row, are in the note Line change
of the plain core, four attempts.
