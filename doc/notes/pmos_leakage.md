# PMOS leakage in the clamps and the READY detector

The first device runs showed that a pfet_01v8_lvt of L = 0.35 um and W = 2 um leaks 1.7 uA at
fast, 125 C, against a power-down row of 1 uA for the whole macro. Every PMOS in pb_clamp and
pb_ready now has L of 1 um or more, and a PMOS that is off in power-down with the full supply
across it has L = 2 um. A 4/1 clamp on PG or PBIAS leaked 27 nA at VSD = 1 V there, over the
10 nA allowed on a line, so those clamps became 8/4 (6.2 nA).

These figures come from single-device ngspice runs and a block bench of the two cells on their schematic netlists, run outside the project.
