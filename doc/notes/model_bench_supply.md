# Supply current of the model bench in power-down

The first wake-up deck of the model bench hung the logic load of READY on VDD. Its pull-up
pfet_01v8 1/0.15 conducts while READY is low, so the fitted power-down supply current read
183 uA at tt, where the top bench reads tens of nanoamperes. The same load sat in the
temperature deck, where READY is high and the pfet is off, so only the power-down fit showed it.

The fix gives the load a supply of its own, `vload`, as the top bench does. The fitted
power-down current at tt then read 3.6 nA and the awake supply current 57 uA, 5.67 times the
master. The figures come from the bench script run by hand in a scratch folder, on the model
header and cell netlist that signoff writes for a command bench at tt, with extracted mirrors
and schematic other cells.
