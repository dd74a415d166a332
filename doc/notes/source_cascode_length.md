# Source compliance of the PMOS mirror

Short source cascodes (10/1 to 20/1.5 over an MB of 6/10) gave a source current change of 1.0%
to 1.6% over the swing in the mirror bench at slow, -40 C, because MB sits at the edge of
saturation, where its output resistance is near 350 kohm, and a short pfet_01v8_lvt cascode
multiplies it too little. MC became 36/1.8, which gave 0.88% in the mirror bench with an ideal
input. In the whole macro the compliance bench at slow printed 1.01%, so MC became 40/2, after
which it printed 0.95%. The margin is thin and is kept in view.

The mirror bench figures come from a block bench of the two mirrors on their schematic netlists with an ideal input current, run outside the project, and the compliance figures from `signoff sim` of the compliance bench on the schematic netlists of the macro.
