# Line change of the plain core, four attempts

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
15/7, which prints 3.78% at slow, -40 C, and 2.26% stayed the best figure until attempt 4.
A cascode on MN2 met it (1.09% at tt, 1.33% at slow, -40 C, 1.44% worst) but the core is
specified plain, so it was not adopted either.

Every figure here comes from the schematic netlists in ngspice. The attempts ran in DC sweep decks of pb_core and pb_startup outside the sign-off, which are not kept in the project.

## 4 Attempt 4, K M = 128

The fourth core follows the sensitivities of the architecture's Reference section. In weak
inversion MN2 enters the line change with weight 1 / ln(K M) and MP2 with 1 + 1 / ln(K M), so
K = 32 and M = 4 give 0.21 and 1.21. The sizes are listed below.

| Device | Units | Unit |
|---|---|---|
| MP1 | 1 | pfet_01v8 8/4 |
| MP2 | 4 | pfet_01v8 8/4 |
| MP3 | 4 | pfet_01v8 8/4 |
| MN1 | 1 | nfet_01v8 10/5 |
| MN2 | 32 | nfet_01v8 10/5 |
| MN3 | 1 | nfet_01v8 10/5 |
| RS | 1 | res_high_po 1/264.7, 87 kohm at tt |

pfet_01v8 at L = 4 um has a gds / I of 0.008 /V at slow, -40 C, against 0.014 /V to 0.028 /V
for pfet_01v8_lvt, while pfet_01v8 units 6 um wide or more and longer than 4 um rise to
0.015 /V to 0.045 /V. MN2 sits in weak inversion, and there every nfet_01v8 unit with L of 8 um
or more reads 0.12 /V to 0.14 /V at slow, -40 C whatever its length, and 0.15 /V at L = 5 um.
Length does not bring it to 0.05 /V. Only a higher current density does, and MN1 runs at K M
times that density. These device figures come from operating-point decks of single kit
devices, run outside the project.

The table below is the master bench on the schematic netlists, run with `signoff sim
signoff/pintail_bias.toml master --corner tt,slow,fast,slow_lowr,fast_highr --at
temp=-40,27,125 -j 2`.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.59% | 1.33% | 1.13% |
| slow | 1.60% | 1.33% | 1.11% |
| fast | 1.62% | 1.37% | 1.19% |
| slow_lowr | 1.80% | 1.52% | 1.31% |
| fast_highr | 1.52% | 1.27% | 1.06% |

master_line is met at every point, worst 1.80% at slow transistors with low RS, -40 C. The
1.5% target is not reached. The master ranges from 6.93 uA (fast_highr, -40 C) to 15.70 uA
(slow_lowr, 125 C). MP2 keeps at least 0.57 V above its saturation voltage and MN3 at least
0.20 V, both read by the rows mp2_headroom and mn3_headroom of the same run.

The high VSG of pfet_01v8 holds PG low when cold. At slow, -40 C MN2 sits at a VDS of 0.14 V
with gds / I of 0.27 /V, and at slow_lowr, -40 C PG is at 0.28 V, MN2 at 0.10 V and 0.59 /V,
which makes that corner the worst. These figures come from a deck of the whole macro on the
schematic netlists, run outside the project.

K M is bounded by the wake-up time, as the note Core wake-up at high K M describes. The sizes
tried are listed below with the line change and t_wake_us at slow, -40 C, each from `signoff
sim signoff/pintail_bias.toml master` and `top` with `--corner tt,slow --at temp=27,-40 -j 2`
on the schematic netlists.

| K | M | PMOS unit | NMOS unit | Line, slow, -40 C | t_wake, slow, -40 C |
|---|---|---|---|---|---|
| 16 | 4 | 8/4 | 12/6 | 1.68% | 2.64 us |
| 32 | 4 | 8/4 | 8/4 | 1.68% | 2.54 us |
| 24 | 4 | 8/4 | 12/6 | 1.60% | 2.83 us |
| 32 | 4 | 8/4 | 12/6 | 1.55% | 2.98 us |
| 32 | 4 | 8/4 | 10/5 | 1.60% | 2.72 us |

The last row is the adopted core.
