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
