# READY glitch at power-up

With a 1 us supply ramp and PD low, READY went high from 0.66 us to 1.1 us at -40 C while every
output was still zero, and startup_ready_pct printed 99.9%. Well junctions and gate overlaps
pulled the reset node Q and the comparator output OUT1 up by a few nA while VDD rose, more
than the subthreshold monitor copies when cold, so the reset never held. A weak pull-down on Q
and an offset in the comparator both failed. pb_ready now holds Q low through a 0.2 pF MIM cap
from VDD into a diode and its copy, whose current scales with the ramp rate like the coupling
it beats, with a clamp of that node in power-down. In the whole sign-off run the 1 us ramps
then printed 0.005% to 0.21% over every corner at -40 C and 125 C.

The figures come from the startup bench on the schematic netlists, first by `signoff sim` and then in the whole sign-off run.
