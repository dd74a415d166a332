# PBIAS headroom of MN3

With MB of the PMOS mirror at 5/8.4, PBIAS fell to 0.48 V at slow, 125 C and 12 uA, which left
MN3 of the core only 30 mV above its need. MB became 5.8/7.3 at the same area (W/L 0.6 to 0.8),
so PBIAS rose to 0.57 V there. The source change at slow, -40 C rose from 0.82% to 0.88% and the
worst source sigma of the mirror bench from 0.84% to 0.95%.

These figures come from a block bench of the two mirrors on their schematic netlists, run outside the project.
