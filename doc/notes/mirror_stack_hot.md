# Mirror stacks sized for the highest current

## 1 Design

Both mirrors keep six units of two halves, each half a bottom device MB under a cascode MC.
MB is sized for about 0.15 V to 0.17 V of saturation voltage at 17 uA, slow transistors with
low RS and 125 C, where the first cut (MB 2.5/10) needed 0.61 V and moved the outputs by
18.5% and 18.2% over the swing. The sizes of each half are listed below.

| Mirror | MB half | MC half | RC | Gate lines |
|---|---|---|---|---|
| pb_nmirror | nfet_01v8 27/5.4 | nfet_01v8_lvt 40/1 | res_high_po 1/12, 4.3 kohm at tt, 27 C | NBIAS on MC, BOTTOM_GATE on MB |
| pb_pmirror | pfet_01v8 40/4 | pfet_01v8 40/0.5 | none | PBIAS on MB and MC |

The NMOS mirror takes the Rc form. With every gate on NBIAS the lvt cascode left MB at 1.0 to
1.1 times its saturation voltage at slow_lowr, 125 C, and the sinks moved 0.87% to 1.1% there.
RC adds I RC to VDS,B, 33 mV at slow, -40 C and 64 mV at slow_lowr, 125 C, which tracks the
overdrive as the constant-gm core sets it.

The PMOS mirror keeps every gate on PBIAS. The 0.5 um cascode has a lower threshold than MB at
4 um, and that gap sets VSD,B at 1.1 to 1.4 times VSDsat,B over the corners. With MB halves of
30/3, an RC of 1.4 kohm lifted the stack to 0.31 V at slow_lowr, 125 C, so the PMOS mirror
takes no RC. pfet_01v8 replaces pfet_01v8_lvt for its lower AVT, because lvt units of equal
matching need about 3.5 times the gate area on PBIAS.

The choices above come from block benches of each mirror with an ideal input current, run
outside the project on the schematic device lines and not kept.

## 2 Operating points

Operating points at both temperature ends are listed below. They come from an operating-point
deck of the whole macro on the schematic netlists, run outside the project, read 20 us after
start-up with the swept outputs held 0.4 V from their rail. Each unit half carries half the
copy current.

| Quantity | slow, -40 C | slow_lowr, 125 C |
|---|---|---|
| Master current | 6.87 uA | 16.70 uA |
| NBIAS, BOTTOM_GATE | 0.682 V, 0.649 V | 0.677 V, 0.613 V |
| Sink MB, VDS,B over VDSsat,B | 0.151 V / 0.065 V = 2.3 | 0.213 V / 0.151 V = 1.41 |
| Sink MC, VDSsat,C | 0.039 V | 0.078 V |
| Sink stack, VDS,B + VDSsat,C | 0.190 V | 0.291 V |
| PBIAS | 0.369 V | 0.544 V |
| Source MB, VSD,B over VSDsat,B | 0.121 V / 0.088 V = 1.38 | 0.196 V / 0.172 V = 1.14 |
| Source MC, VSDsat,C | 0.049 V | 0.091 V |
| Source stack, VSD,B + VSDsat,C | 0.170 V | 0.287 V |
| MP3, VSD over VSDsat | 0.918 V / 0.174 V | 0.923 V / 0.385 V |
| MN3, VDS over VDSsat | 0.369 V / 0.113 V | 0.544 V / 0.274 V |

Both stacks stay under 0.30 V at the highest current, and MB stays above its saturation
voltage at both ends. NBIAS fell from 1.18 V to 0.68 V at slow_lowr, 125 C, so MP3 keeps 0.92 V.

## 3 Compliance

The compliance bench was run with `signoff sim signoff/pintail_bias.toml compliance --corner
tt,slow,fast,slow_lowr,fast_highr --at temp=-40,27,125` on the schematic netlists. Its worst
current change over the swing is listed below in percent.

| Corner | Sinks, -40 C | Sinks, 27 C | Sinks, 125 C | Sources, -40 C | Sources, 27 C | Sources, 125 C |
|---|---|---|---|---|---|---|
| tt | 0.58 | 0.52 | 0.54 | 0.56 | 0.46 | 0.41 |
| slow | 0.67 | 0.60 | 0.60 | 0.70 | 0.55 | 0.47 |
| fast | 0.49 | 0.44 | 0.48 | 0.52 | 0.44 | 0.41 |
| slow_lowr | 0.53 | 0.49 | 0.52 | 0.74 | 0.61 | 0.55 |
| fast_highr | 0.62 | 0.56 | 0.56 | 0.49 | 0.40 | 0.35 |

The first cut printed 18.5% and 18.2% at slow_lowr, 125 C in the same bench. On the rising
sweep of the run at slow, -40 C a sink unit shows 68 Mohm from 0.4 V to 0.5 V and a source unit
27 Mohm.

About half of each figure comes from the sweep rate rather than the output resistance. The
bench moves all four pins at 55 mV/us up and 110 mV/us down, and the gate-drain capacitance of
the four wide cascodes injects a current into the gate line that the input unit copies into
every output. In block benches of each mirror outside the project, the figure at slow, -40 C
fell from 0.66% to 0.30% for the sinks and from 0.57% to 0.41% for the sources with the sweep
ten times slower. Narrower NMOS cascodes lowered that share but raised the static part by about
as much, so MC stays 40 um wide.

## 4 Mismatch split

Each chain holds a core pair, an MB pair and an MC pair. The sigma of a pair is the sensitivity
of the output-to-master ratio to a 1 mV gate shift of each of its two units, times the kit's
sigma(VT) of one unit (AVT over the square root of the unit's area, with the width and length
factors of nfet_01v8), summed in quadrature. The sensitivities come from a gate-shift deck of
the whole macro on the schematic netlists, run outside the project. The split is listed below.

| Pair | Devices, area a unit | gm/I, tt | gm/I, slow -40 C | Sigma, tt | Sigma, slow -40 C |
|---|---|---|---|---|---|
| Sink core, MP2 and MP3 | pfet_01v8_lvt, 210 um2 | 6.4 /V | 9.2 /V | 0.68% | 0.98% |
| Sink MB | nfet_01v8, 292 um2 | 17.2 /V | 22.2 /V | 0.47% | 0.60% |
| Sink MC | nfet_01v8_lvt, 80 um2 | weight 0.02%/mV | weight 0.02%/mV | 0.02% | 0.02% |
| Sink chain | | | | 0.82% | 1.15% |
| Source core, MN1 and MN3 | nfet_01v8, 60 um2 | 10.5 /V | 14.6 /V | 0.63% | 0.87% |
| Source MB | pfet_01v8, 320 um2 | 12.7 /V | 17.0 /V | 0.57% | 0.75% |
| Source MC | pfet_01v8, 40 um2 | weight 0.04%/mV | weight 0.06%/mV | 0.05% | 0.08% |
| Source chain | | | | 0.86% | 1.15% |

The mismatch bench was run with `signoff sim signoff/pintail_bias.toml mismatch --corner tt,slow
--samples 30` on the schematic netlists. Its sigmas are listed below.

| Outputs | tt | slow, -40 C |
|---|---|---|
| ISNK0 to ISNK3 | 0.50% to 0.69% | 0.74% to 0.97% |
| ISRC0 to ISRC3 | 0.92% to 1.01% | 1.24% to 1.35% |

Every row holds against 1.5%. The sources read above the split because the fixed seeds draw
their shared part high. The mean of the four sources has a sigma of 1.22% at slow, -40 C
against 1.02% from the core pair and the input unit, while the part of each output alone is
0.56% against 0.53%.

## 5 Wake-up

NBIAS now carries 2.0 pF of cascode gates and 9.6 pF of MB gates behind RC, and PBIAS 10.9 pF
against 4.2 pF in the first cut. At slow, -40 C PBIAS needs C VGS / I = 10.9 pF x 1.23 V /
6.75 uA = 1.99 us to slew and 5 C / gm = 0.47 us to settle. The top bench was run with `signoff
sim signoff/pintail_bias.toml top --corner tt,slow,fast,slow_lowr,fast_highr --at
temp=-40,27,125` on the schematic netlists. Its t_wake_us and ratio_err_pct are listed below.

| Corner | t_wake, -40 C | t_wake, 27 C | t_wake, 125 C | Ratio error, -40 C | Ratio error, 27 C | Ratio error, 125 C |
|---|---|---|---|---|---|---|
| tt | 1.83 us | 1.72 us | 1.69 us | 0.77% | 0.24% | 0.23% |
| slow | 2.34 us | 2.19 us | 2.15 us | 1.97% | 1.10% | 0.40% |
| fast | 1.39 us | 1.32 us | 1.31 us | 0.19% | 0.35% | 0.53% |
| slow_lowr | 1.67 us | 1.60 us | 1.60 us | 2.14% | 1.38% | 0.84% |
| fast_highr | 2.03 us | 1.89 us | 1.83 us | 0.34% | 0.65% | 0.87% |

The worst wake-up is 2.34 us against 3 us, so no boost is needed. The ratio error at
slow_lowr, 125 C fell from 2.62% to 0.84%. The sources read low when cold, up to 2.14%, for the
reason in the note Sources low when cold.

## 6 With the fourth core

The operating points, ratio errors and wake-up figures above were taken with the core of the
third attempt of the note Line change of the plain core. With the fourth core and both mirrors
extracted, the compliance bench of `make crossings-run` gives at most 0.76% for the sinks and
0.80% for the sources, and the top bench of the same run gives a wake-up of 2.72 us at slow,
-40 C, as the note Blocks at the crossings lists.
