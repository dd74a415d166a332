# Line change of the plain core, three attempts

The master_line row holds the master within 2% from 1.6 V to 1.98 V. The first plain core
(PMOS 7.5/7 in pairs, MN 12/5) moved 2.67% at tt, 27 C and 3.49% at slow, -40 C, and a search
over MN1 from 3.5/16 to 100/8.5 and PMOS units from 7.5/5 to 30/12 never went below 2.33% at
tt. At tt, widening MP2 by 1% moved the master 3.0% and widening MN2 by 1% moved it 1.0%.

Three attempts followed, each swept from 1.6 V to 1.98 V at tt, slow and fast at -40 C, 27 C
and 125 C and at both crossings, with the start-up cell in place. They are listed below.

| Attempt | Change | tt, 27 C | slow, -40 C | Worst |
|---|---|---|---|---|
| 1 | MN2 units made 24/10, rest as the first core | 2.30% | 2.98% | 2.98% |
| 2 | PMOS as 15 units of 0.9/8 per branch, MN1 15/4, MN2 45/12 | 1.92% | 2.43% | 2.43% |
| 3 | PMOS as 24 units of 0.56/7.9 per branch, MN1 15/4, MN2 30/8 | 1.76% | 2.17% | 2.26% |

Attempt 3 passes at 27 C and 125 C and misses at every -40 C point. Holding one drain at a time
showed that MP2 then carries 0.2% to 0.45% and MN2 up to 1.98% at slow, -40 C. Every nfet_01v8
bin with units 1.5 um wide or more moves about 2.2% to 2.4% by itself at -40 C, and a longer
unit barely helps. Narrow MN2 units have a lower output conductance, but their threshold shift
pulls the effective K far from 4, and the master falls to 4.1 uA. More MN1 overdrive lowers
the MN2 share but takes MP2 and MN2 out of saturation at fast and slow with low RS, 125 C.

The kit bins with binunit = 2, so the length term lifts the pdiblc2 of the long pfet_01v8_lvt
bin to about 2.1e-3 at L = 7 um, and the low-pdiblc2 reading of that bin does not hold.

Attempt 3 was not adopted. Its NBIAS copy leaves MP3 out of saturation at fast and at slow with
low RS, 125 C, the same failure as the first core, and curing it there takes twice the PMOS
units (144 devices of 0.56 um). The adopted core is the first one with PMOS units widened to
15/7, which prints 3.78% at slow, -40 C. The row stays unmet, with 2.26% as its best figure.
A cascode on MN2 met it (1.09% at tt, 1.33% at slow, -40 C, 1.44% worst) but the core is
specified plain, so it was not adopted either.

Every figure here comes from the schematic netlists in ngspice. The attempts ran in DC sweep decks of pb_core and pb_startup outside the sign-off, which are not kept in the project.
