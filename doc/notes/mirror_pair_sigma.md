# Mirror mismatch, first split

The first split of the mirror areas took the sigma of a pair as AVT over the square root of one
unit's area. The kit draws every half of a unit on its own, and a pair holds two units, so each
pair sits a square root of 2 higher than that split. With MB halves of nfet_01v8 16/3.2 and
pfet_01v8 30/3, the mismatch bench gave 0.90% to 1.37% for the sinks and 1.41% to 1.57% for
the sources at slow, -40 C, and ISRC1 and ISRC2 missed 1.5%.

The split was redone from the sensitivity of each output to a gate shift of each unit, and MB
grew to 27/5.4 and 40/4 halves, which design both chains to 1.15% at slow, -40 C. The same
bench then gave 0.74% to 0.97% for the sinks and 1.24% to 1.35% for the sources.

Both sets of figures come from `signoff sim` of the mismatch bench, 30 samples at tt and at
slow, on the schematic netlists. The sensitivities come from a gate-shift deck of the whole
macro on the schematic netlists, run outside the project.
