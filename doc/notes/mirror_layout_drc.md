# First drawn mirrors and their DRC

The first run of the mirror layout scripts, checked by `signoff run signoff/pb_nmirror.toml
--only drc,lvs`, matched in LVS and failed DRC in three ways. Each is listed below with its
cause and fix.

| Rule | Cause | Fix |
|---|---|---|
| via.5a, m2.5, via2.5, m3.4 | Via areas of 0.30 um and 0.32 um gave 0.075 um of metal around each cut, under the 0.085 um needed on two adjacent edges. | Via1 areas of 0.32 um and via2 areas of 0.38 um. |
| li.5 | The PMOS rail's local interconnect ended flush with its tap contacts. | Local interconnect 0.08 um beyond the contacts. |
| LU.3 | The 40 um PMOS cascodes reached 32 um from the rail tap, against 15 um. | A tap column between every two units, from the rail to the far end of the cascodes. |
| li.3 | The tap columns' local interconnect stopped 0.07 um short of the rail's. | Tap columns drawn into the rail. |

Both mirrors then passed DRC in the KLayout deck and in Magic and matched in netgen. These
runs used the first-cut mirror sizes, before the stacks were sized for the highest current.

The resistor RC of pb_nmirror was first sized 1/12 on the schematic. The kit's generator draws
res_high_po only 0.35, 0.69, 1.41, 2.85 and 5.73 um wide, and the layout script stops with an
error on any other width, so RC is now 1.41/16.9, the same number of squares. With it both
mirrors passed `signoff run` of their own configurations, drc and lvs included.

The redrawn return, vias and taps of note Mirror layouts, source return and matching failed DRC
three times on the way, each in `signoff run signoff/pb_nmirror.toml --only lvs,drc`. Source
contacts of two cuts centred on the first cut reached 0.115 um from the gate contact's metal1
(m1.2), so the dummies' source contacts now grow away from the gate and the units' sources go
through their stacks. The metal1 tap straps were first cut into three pieces, and the piece
beyond the cascode gate contact row came out reversed, across the gate contact (met1.4,
met1.5); pieces shorter than 1 um are now left out. A shield via at the very end of its track
had 0.06 um of metal3 beyond it, under the 0.09 um of via3.5, so the shield tracks run 1 um past
the last via. Both mirrors then passed DRC in KLayout and Magic and matched in netgen.
