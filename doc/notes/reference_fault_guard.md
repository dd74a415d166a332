# Reference fault under the level guard

The planted fault reference_units_lvt puts the 32 units MN2 of the core on the low-threshold
NMOS, which raises the master about 55% at slow, -40 C (11.06 uA against 7.14 uA) and makes
gm RS of MN1 drift by more than 10% over temperature. Before the level guard, row
gmr_drift_all caught it at tt, fast and fast_highr.

With the level guard the faulty macro never raises READY at 1.6 V at slow and slow_lowr. The
guard's margin is the replica current through RMARGIN, so it grows with the master, and the
replica, built from regular-threshold devices at one eighth of the higher master, needs more
than 1.6 V, while the faulty core itself still conducts with every output at its ratio. The
model bench then finds no READY rise in its wake-up run at those two corners and exits with an
error, and signoff counts a fault whose row reads no value at some corner as not caught. At the
other corners gm RS drifts by 10.86% (tt), 11.49% (fast) and 10.56% (fast_highr) against 10%,
from `signoff sim signoff/pintail_bias.toml model --corner slow,slow_lowr,tt,fast,fast_highr
--samples 0 -j 5` on a copy of the project with the patch applied, extracted mirrors and
schematic other cells, and the same figures in the fault's rerun within the whole sign-off run
of the README, section 3.

A second entry, reference_units_lvt_nominal, plants the same patch against row
master_nominal, which reads 16.1 uA against 9.5 uA to 10.5 uA and catches it. Eight of the 32
units on the low-threshold NMOS, tried on a copy, also held READY low at slow and slow_lowr
with the 0.3 V margin, and the reference device MN1 on the low-threshold NMOS renames the
master probe of every bench. The fault against gmr_drift_all stands in signoff/pending until
a circuit slip that moves a figure of the model without holding READY low is planted, or the
model bench can fit a macro whose READY stays low.
