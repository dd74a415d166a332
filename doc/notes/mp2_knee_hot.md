# MP2 at its knee when hot

The first core sizings had W/L near 1 (MN 10/12, MP 7.5/7.9). At fast, 125 C and at slow
transistors with low RS, 125 C, MN1 then needed so much VGS that MP2 sat at its knee at 1.6 V,
and the master moved 6% to 9% from 1.6 V to 1.98 V. MN1 was widened to W/L 2.4 (12/5, 0.18 V
of overdrive at 27 C) to lower VGS,N1 and give MP2 its drain voltage back.

These figures come from DC sweep decks of pb_core and pb_startup on their schematic netlists,
run outside the project and not kept.
