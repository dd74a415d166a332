# READY on a slow supply ramp

## 1 Design

On a 1 ms supply ramp with PD low, the first cut raised READY at a supply of 0.8 V to 1.12 V,
with outputs 16% to 84% from their settled values. Its replica check compared currents of the
macro itself, which a starved macro scales alike. pb_ready then held the timer in reset with a
supply guard that senses the ramp rate, so that READY rose only after the supply had stopped.
That ramp sense, described in this section, was later a second holder behind the level guard of
section 2, and it has since been removed (section 9).

CPOR, a 2 pF cap_mim_m3_1 of 31 um by 31 um with its bottom plate on VDD, drives C dVDD/dt into
the diode MPORD (nfet_01v8, 1/1). MGS, 32 times MPORD, copies that current and pulls the net
HOLD low. Three pfet_01v8_lvt devices of 0.42/8 in series (MGR1 to MGR3), gates on MONN, pull
HOLD up with a set current of about one 460th of the monitor current. While the copied ramp
current exceeds the set current, HOLDB is high and MGQ in series with MGQE pulls the reset node
Q low, so the timer capacitor stays discharged. MGQE takes its gate from NB, which is high only
while READY is low, so the guard can delay READY but a supply step in operation cannot clear it.
MKHOLD, a pfet_01v8 of 0.42/1, clamps HOLD to VDD in PD.

A starved branch lowers the monitor current and with it the set current, so the guard holds
harder the more the macro is starved. The copied ramp current is about 64 nA for each V/ms
against a set current of 11 nA to 33 nA, which fixes the slowest ramp covered. Once the supply
stops, POR decays through MPORD until MGS sinks less than the set current, and the timer then
runs for about 1 us.

## 2 Level guard and trip against need

The level guard runs at all times and is armed from PD release. A replica of the tallest
branch carries one eighth of the master. Its PMOS stack is a PMOS input unit (pfet_01v8 MB 5/1
under MC 20/0.5, gates on their drain R) and its NMOS stack an NMOS mirror unit at the
mirror's current density (nfet_01v8 MB 6.75/5.4 under nfet_01v8_lvt MC 10/1), whose gate lines
come from a local Rc-form input unit fed by a MONN copy. RMARGIN, a res_high_po of about 0.3 V
at the source of MB, makes the replica taller than the branch it copies. A PMOS copy of the
replica, with the same resistor RMCOPY at its source, drives the reset node Q against a short
branch of the NMOS stack at 92% width, so Q falls once the replica is 8% short. RHYST, below
R, is shorted by MHYST while Q is high and sets the hysteresis. The VGS of MA1 across RA sets
a floor current, of which 0.15 adds to the guard input, and a starved-master sense holds Q low
while one eighth of MONN across RSENSE stays under the VGS of MF. Every size of the guard sits
in the parameter block of the schematic. The guard draws about 4 uA at tt, 27 C (row
supply_current, 61.1 uA against 57.1 uA before).

The need is the supply where the first output falls 1% below its value at 1.6 V, read on
the falling side of a slow triangle from 1.35 V to 1.65 V and back at 0.04 V/ms. The same
run gives the supply where Q rises above half the supply (rising trip) and where it falls
(falling trip). The next table gives the nominal figures (schematic, mirrors extracted), each
from `signoff sim signoff/pintail_bias.toml supply --corner CORNER --at temp=TEMP --at case=6
--samples 0`. The tt row was taken while the triangle still started at 1.45 V, below its trips,
and the other rows are the same on both triangles.

| Corner | Need | Rising trip | Falling trip | Falling trip less need | Hysteresis |
|---|---|---|---|---|---|
| tt, 27 C | 1.528 V | 1.493 V | 1.480 V | -48 mV | 13 mV |
| slow, -40 C | 1.542 V | 1.519 V | 1.509 V | -32 mV | 10 mV |
| slow_lowr, -40 C | 1.565 V | 1.568 V | 1.557 V | -8 mV | 10 mV |
| slow_lowr, 125 C | 1.544 V | 1.565 V | 1.551 V | +6 mV | 14 mV |
| fast, 125 C | 1.524 V | 1.530 V | 1.515 V | -8 mV | 15 mV |

The next table gives the trips over 30 fixed-seed mismatch samples at each corner, mean and
three sigma, from the same command with `--samples 30 -j 2`. The need moves by 1 mV to 2 mV
sigma only.

| Corner | Need, mean | Rising trip, mean | Rising, mean + 3 sigma | Falling trip, mean | Falling, mean - 3 sigma | Hysteresis, mean |
|---|---|---|---|---|---|---|
| slow, -40 C | 1.541 V | 1.513 V | 1.583 V | 1.501 V | 1.421 V | 12 mV |
| slow_lowr, -40 C | 1.565 V | 1.561 V | 1.634 V | 1.549 V | 1.468 V | 12 mV |
| slow_lowr, 125 C | 1.544 V | 1.560 V | 1.616 V | 1.546 V | 1.488 V | 14 mV |
| fast, 125 C | 1.523 V | 1.526 V | 1.579 V | 1.511 V | 1.456 V | 15 mV |

The trips move with a sigma of 18 mV to 27 mV. Most of it is the margin, whose current comes
through the copy MGIN0 of the small MONN diode (two lvt halves of 4/1), about 7% of current
sigma on a 0.3 V drop. The rising trip at mean plus three sigma passes 1.59 V at both
slow_lowr corners, reaching 1.634 V at -40 C, where a part would then hold READY low at
1.6 V. The falling trip at mean less three sigma lies 54 mV to 120 mV below the need. At
slow, -40 C the starved-master sense sets the rise in the samples whose replica releases
lowest, so there the hysteresis ranges from 0.5 mV to 35 mV.

The need is set by the core, not by the mirror stacks, and the margin that brings the trips
to it is about 0.3 V, not 85 mV. Its I RM part rises with temperature and with low RS faster
than the need does, and the guard trips about 48 mV later at slow_lowr, -40 C than at slow,
-40 C, where the need moves 24 mV. The rising trip is held about 30 mV under 1.6 V at
slow_lowr, -40 C, so that READY rises at 1.6 V with room for mismatch, and the falling trip
then misses the need at every corner but slow_lowr, 125 C. The note READY level guard gives
the attempts.

## 3 Supply events

The supply bench releases PD at 30%, 50% and 80% of a 1 ms ramp, dips the supply to 1.2 V for
20 us with READY high, and holds a 1.3 V plateau for 100 us during power-up. The next table
gives its figures at tt, from `signoff sim signoff/pintail_bias.toml supply --corner tt
--samples 0 -j 2 --out build/sim/supply` (schematic, mirrors extracted).

| Case | Temp | Output error at READY rise | Supply at READY rise | READY late in the dip | READY on the plateau |
|---|---|---|---|---|---|
| PD at 30% | -40 C | 0.001% | 1.800 V | | |
| PD at 30% | 125 C | 0.001% | 1.800 V | | |
| PD at 50% | -40 C | 0.002% | 1.800 V | | |
| PD at 50% | 125 C | 0.001% | 1.800 V | | |
| PD at 80% | -40 C | 0.39% | 1.523 V | | |
| PD at 80% | 125 C | 0.18% | 1.501 V | | |
| Dip | -40 C | 0.67% | 1.800 V | 0.59 us | |
| Dip | 125 C | 0.048% | 1.800 V | 2.94 us | |
| Plateau | -40 C | 0.001% | 1.800 V | | 0.000001% |
| Plateau | 125 C | 0.002% | 1.800 V | | 0.0003% |

Rows supply_ready and supply_plateau are met at tt. Row supply_dip misses at tt, 125 C, with
READY high for 2.94 us after the outputs left their band. There the dipped core still gives
6.8 uA, 45% low, which the starved-master sense does not reach when hot, and the replica at
that current is only a few percent short of the trip. On a PD release at 80% of the ramp READY
rose at 1.50 V to 1.52 V, below the need at tt, with the outputs within 0.4% of their values
settled there.

The next table gives the three rows of the supply bench at the other corners, from `signoff
sim signoff/pintail_bias.toml supply --corner slow,fast,slow_lowr,fast_highr --samples 0 -j 2`.

| Corner | supply_ready, worst | Where | supply_dip, -40 C | supply_dip, 125 C | supply_plateau, worst |
|---|---|---|---|---|---|
| slow | 0.33% | PD at 80%, -40 C | 0.36 us | 2.86 us | 0.00006% |
| fast | 2.70% | dip, -40 C | 0.69 us | 2.69 us | 0.0014% |
| slow_lowr | 0.44% | dip, 125 C | 0.37 us | 2.63 us | 0.00006% |
| fast_highr | 0.69% | dip, -40 C | 0.74 us | 2.92 us | 0.0014% |

Row supply_dip misses at 125 C at every corner, and row supply_ready misses at fast, -40 C,
where READY rises again 2.70% from the settled value after the dip. There the guard releases
as soon as the supply is back, and the timer, which at wake-up starts only once MONP flows,
starts at once while the outputs still settle from the overshoot of the recovery edge.

On ramps of 10 ms and 50 ms READY rises at 1.48 V to 1.53 V during the ramp, above the
rising trip and within 0.05% of the outputs settled there, so row startup_held is met. Row
startup_ready, judged against the value at the end of the ramp, then reads the line change of
the outputs up to the full supply and misses by up to 5.7%. Only at slow, 10 ms, where the
ramp ends at 1.6 V, does READY rise at the end of the ramp. The next table gives both rows,
from `signoff sim signoff/pintail_bias.toml startup --corner tt,slow,fast --at temp=-40,125
--at tramp=1e-2,5e-2 --samples 0 -j 2`.

| Corner | Temp | Ramp | READY supply | startup_ready | startup_held |
|---|---|---|---|---|---|
| tt | -40 C | 10 ms | 1.517 V | 3.93% | 0.041% |
| tt | -40 C | 50 ms | 1.516 V | 4.03% | 0.009% |
| tt | 125 C | 10 ms | 1.494 V | 2.47% | 0.020% |
| tt | 125 C | 50 ms | 1.493 V | 2.51% | 0.004% |
| slow | -40 C | 10 ms | 1.600 V | 0.0004% | 0.0004% |
| slow | -40 C | 50 ms | 1.519 V | 1.73% | 0.007% |
| slow | 125 C | 10 ms | 1.600 V | 0.00002% | 0.00002% |
| slow | 125 C | 50 ms | 1.478 V | 1.35% | 0.004% |
| fast | -40 C | 10 ms | 1.523 V | 5.52% | 0.043% |
| fast | -40 C | 50 ms | 1.520 V | 5.73% | 0.009% |
| fast | 125 C | 10 ms | 1.530 V | 3.07% | 0.018% |
| fast | 125 C | 50 ms | 1.530 V | 3.09% | 0.004% |

A level guard whose rising trip lies below 1.6 V cannot hold READY to the end of a slow ramp
to 1.8 V or 1.98 V, so row startup_ready on ramps of 10 ms and 50 ms stays unmet with this
design, and the sources' line change is its largest term.

## 4 Start-up figures of the ramp sense

The next table gives both start-up rows at every corner and both temperature ends, from the
whole sign-off run of the ramp-sense design before the level guard was added. Row
startup_ready takes the output at READY against its value at the end of the run, and row
startup_held against its value settled at the supply present when READY rises.

| Corner | Temp | Ramp | READY at | startup_ready | startup_held |
|---|---|---|---|---|---|
| tt | -40 C | 1 us | 192 us | 0.0022% | 0.0022% |
| tt | -40 C | 1 ms | 1171 us | 0.023% | 0.023% |
| tt | 125 C | 1 us | 242 us | 0.0027% | 0.0027% |
| tt | 125 C | 1 ms | 1211 us | 0.0019% | 0.0019% |
| slow | -40 C | 1 us | 329 us | 0.0015% | 0.0015% |
| slow | -40 C | 1 ms | 1305 us | 0.0053% | 0.0053% |
| slow | 125 C | 1 us | 420 us | 0.0029% | 0.0029% |
| slow | 125 C | 1 ms | 1386 us | 0.0013% | 0.0013% |
| fast | -40 C | 1 us | 110 us | 0.0014% | 0.0014% |
| fast | -40 C | 1 ms | 1090 us | 0.0045% | 0.0045% |
| fast | 125 C | 1 us | 140 us | 0.0032% | 0.0032% |
| fast | 125 C | 1 ms | 1111 us | 0.0002% | 0.0002% |
| slow_lowr | -40 C | 1 us | 189 us | 0.0014% | 0.0014% |
| slow_lowr | -40 C | 1 ms | 1165 us | 0.0038% | 0.0038% |
| slow_lowr | 125 C | 1 us | 232 us | 0.0029% | 0.0029% |
| slow_lowr | 125 C | 1 ms | 1198 us | 0.0012% | 0.0012% |
| fast_highr | -40 C | 1 us | 186 us | 0.0015% | 0.0015% |
| fast_highr | -40 C | 1 ms | 1166 us | 0.0024% | 0.0024% |
| fast_highr | 125 C | 1 us | 242 us | 0.0034% | 0.0034% |
| fast_highr | 125 C | 1 ms | 1215 us | 0.0008% | 0.0008% |

READY rises after the supply has stopped, so startup_ready reads the outputs at the supply
where they settle and the master's line change does not enter it. Both rows therefore agree
within 0.001%.

The top bench is unchanged by the guard, because the clamps hold POR at VSS and HOLD at VDD in
PD. With the core of the third attempt it gave a wake-up of 1.71 us to 1.86 us at tt, a READY
fall of 3.0 ns to 4.2 ns and a supply current of 65.6 uA at 27 C, and an output error at READY
of at most 0.039% over 30 mismatch samples at slow, -40 C. The README's results table holds
these rows with the fourth core.

## 5 Release delay

After the supply stops, POR decays along the subthreshold curve of MPORD, so the timer starts
after about C n Vt times 32 over the set current. This is one twentieth to one thirtieth of
the slowest ramp covered, and it cannot be shortened without lowering that ramp. READY rises 110 us to
420 us after a 1 us ramp. The startup deck therefore runs 1 ms past the ramp, with its step
capped at a thousandth of the ramp and at least 50 ns.

## 6 Failures met with the ramp sense

With MKHOLD drawn as pfet_01v8_lvt, ramps of 2 ms and slower latched READY high below 0.4 V at
fast, 125 C, and READY then crossed half the supply at 0.99 V with outputs 69% low. There the
ramp current into MPORD is about 1 nA and MKHOLD's off-leakage held HOLD above what MGS could
sink, so Q resolved high and NB switched the guard off. MKHOLD is now a regular-threshold
pfet_01v8, and MGS was raised from 16 to 32 times MPORD, which moved the slowest ramp held at
that corner from 1.5 ms to 4 ms.

With the larger copy a 1 us ramp at slow_lowr, 125 C held READY for 215 us, past the deck's
stop 200 us after the ramp, so the held run had no READY rise to stop at. The deck now stops
1 ms after the ramp.

A ramp slower than the one covered still latches READY high near the bottom of the ramp at the
hot corners, as the first cut did (fast, 125 C, 5 ms ramp, 1.06 V and 52% low). Row
startup_held passes such a ramp at 0.02%, because a starved output is also settled at that
supply, so only row startup_ready judges a starved macro.

## 7 With the PBIAS feed

Sections 2 and 3 were taken while MN3 of the core still fed PBIAS. With PBIAS fed by the
cascoded outputs of pb_nmirror (note Sources fed from a cascoded NMOS output) the sources no
longer starve before the core, and the need falls by 10 mV to 20 mV. With the 0.3 V margin
(RMARGIN of 275 um) the nominal rising trip was 1.568 V at slow_lowr, -40 C and 1.565 V at
125 C, and in the whole sign-off run 4 of the 30 mismatch samples at slow_lowr never raised
READY at 1.6 V, so row ready_under_mismatch could not be read. RMARGIN is now 250 um. The
next table gives the trips, from `signoff sim signoff/pintail_bias.toml supply --corner
slow_lowr,slow,fast,tt --at temp=-40,125 --at case=6 --samples 0 -j 8` (schematic, mirrors
extracted). At 240 um the falling trip collapsed by 145 mV at slow_lowr, -40 C, and at 258 um
the rising trip there was 1.544 V.

| Corner | Need | Rising trip | Falling trip | Falling trip less need | Hysteresis |
|---|---|---|---|---|---|
| tt, -40 C | 1.529 V | 1.477 V | 1.454 V | -75 mV | 23 mV |
| tt, 125 C | 1.485 V | 1.443 V | 1.422 V | -64 mV | 22 mV |
| slow, -40 C | 1.525 V | 1.484 V | 1.467 V | -57 mV | 17 mV |
| slow, 125 C | 1.471 V | 1.430 V | 1.411 V | -61 mV | 19 mV |
| slow_lowr, -40 C | 1.559 V | 1.530 V | 1.511 V | -49 mV | 19 mV |
| slow_lowr, 125 C | 1.536 V | 1.512 V | 1.491 V | -44 mV | 21 mV |
| fast, -40 C | 1.538 V | 1.473 V | 1.432 V | -106 mV | 40 mV |
| fast, 125 C | 1.509 V | 1.477 V | 1.456 V | -53 mV | 22 mV |

Every rising trip is at 1.53 V or less, and in `signoff sim signoff/pintail_bias.toml top
--corner slow,slow_lowr --samples 30 -j 8` every sample raised READY: the worst output distance
at READY is 0.55% (slow_lowr, sample 18), with a mean of 0.36% and a sigma of 0.088% there, so
mean plus three sigma is 0.63%, and the worst wake-up is 2.85 us at slow, -40 C. The falling
trip now lies 44 mV to 106 mV below the need at every corner. The trips under mismatch were
not run again on this circuit.

In the whole sign-off run of the README, section 3, the supply and start-up rows read as
follows.

| Row | Worst | Where | Limit |
|---|---|---|---|
| supply_ready, PD released at 30%, 50% and 80% and the plateau | 0.91% | tt, PD at 80%, 125 C | 1% |
| supply_ready_dip | 3.67% | fast, -40 C | 1% |
| supply_dip | 4.29 us | tt, 125 C | 2 us |
| supply_plateau | 0.0014% | fast, 125 C | 10% |
| startup_held, every ramp | 0.082% | fast, -40 C, 1 ms | 1% |
| startup_ready_slow, 10 ms and 50 ms ramps | 10.8% | fast, -40 C, 50 ms | 1% |

The lower margin moved every figure of the supply events the wrong way, because the guard now
holds READY to a lower supply. With the 0.3 V margin the same rows read 2.81%, 2.98 us and
3.87%. Row supply_dip misses at 125 C at every corner and is met at -40 C. Row
startup_ready_slow misses wherever READY rises during the ramp. The outputs move by 3% to 5%
per V of supply (datasheet, section 4), so no READY that rises before a slow ramp ends can
hold them within 1% of their value at 1.98 V.

## 8 Supply events as a table of cases

The supply bench runs one case at a time. Each case is one supply source and one PD source in
`benches/supply.spice`, and every source of the other cases starts 1 s late, past the end of
the longest run, so that it holds 0 V and sets no breakpoint. The supply reaches VDD through
1 ohm and PD through 1 kohm with 1 ns edges. The cases are listed below, where the supply
level of a dip, a sag or a ripple starts from the corner's supply.

| Case | Event | Rows |
|---|---|---|
| 1, 2, 3 | PD released at 30%, 50% and 80% of a 1 ms ramp | supply_ready, supply_dip, ready_lag |
| 4, 7, 8 | 20 us dip to 1.2 V, 1.4 V and 1.0 V with READY high, 1 us edges | supply_ready_dip, supply_dip, ready_lag |
| 5 | 100 us plateau at 1.3 V on a 1 ms power-up ramp | supply_ready, supply_plateau, supply_dip, ready_lag |
| 6 | triangle from 1.35 V to 1.65 V and back at 0.04 V/ms, PD low | need, at -40 C, 27 C and 125 C |
| 9, 10, 11 | the dips of cases 7, 4 and 8, 200 us after a 1 us power-up with PD low | supply_ready_dip, supply_dip, ready_lag |
| 12 | 20 us dip to 1.3 V with PD high for 1 us in it | supply_ready_dip, supply_dip, ready_lag |
| 13 | sag to 1.2 V over 2 ms, 100 us there, back over 2 ms | supply_ready_dip, supply_dip, ready_lag |
| 14, 15 | 10 ms and 50 ms ramps to 1.6 V, PD low | supply_ready, supply_dip, ready_lag |
| 16 | 50 mV ripple at 1 MHz with 10 ns edges above the supply, READY high | supply_ready, supply_ripple, supply_dip, ready_lag |

An output is in its band while it lies within 1% of its value settled at the supply present
then and no more than 1% below its value settled at 1.6 V. The settled values come from a
second run of every case deck with every case source off, in which the supply holds 2.1 V for
50 us and then falls to 0.9 V at 0.5 V/ms with PD low. This ramp reads the outputs within
0.03% of operating points above 1.3 V at tt, 27 C and costs about 1 s of CPU, where operating
points in 10 mV steps need gmin stepping at most points and cost about 14 s. The figures
interpolate it at the supply of each sample. READY and PD are read against half the present
supply, and READY counts as low below 0.8 V, as in the startup bench. The figures of each case
are listed below.

| Figure | Meaning | Row, limit |
|---|---|---|
| supply_ready_pct | worst output distance from the band at any READY rise, 100% where READY never rises | supply_ready, supply_ready_dip, 1% |
| ready_out_us | longest time that READY is high while any output is out of its band | supply_dip, 2 us |
| ready_lag_us | READY rise after the later of the last PD release and the supply reaching its final value, 0 where READY is high then, 1000 us where it never rises | ready_lag, 5 us |
| ready_hold_pct | lowest READY level from that rise to the end of the run, share of the supply | supply_ripple, at least 90% |
| plateau_ready_pct | highest READY level on the plateau, share of the supply | supply_plateau, 10% |
| need_v | supply where the first output falls 1% below its value at 1.6 V on the falling side of the triangle | need, 1.50 V |

The next table gives the figures at tt on the circuit with the falling-edge detector, the
post-dip latch and the rising-edge hold and without the ramp sense (note READY level guard,
sections 9 to 14), before the guard's input moved onto MONP (section 15 there, with the
figures of the final circuit in section 16), from `signoff sim signoff/pintail_bias.toml supply --corner tt --samples 0
-j 5 --out build/sim/supply_tt` (schematic, mirrors extracted).

| Case | Event | Temp | supply_ready_pct | Supply at READY rise | ready_out_us | ready_lag_us |
|---|---|---|---|---|---|---|
| 1 | PD at 30% | -40 C | 0.50% | 1.500 V | 0.00 us | 0.00 us |
| 1 | PD at 30% | 125 C | 0.69% | 1.459 V | 0.00 us | 0.00 us |
| 2 | PD at 50% | -40 C | 0.51% | 1.498 V | 0.00 us | 0.00 us |
| 2 | PD at 50% | 125 C | 0.71% | 1.455 V | 0.00 us | 0.00 us |
| 3 | PD at 80% | -40 C | 0.50% | 1.501 V | 0.00 us | 0.00 us |
| 3 | PD at 80% | 125 C | 0.68% | 1.460 V | 0.00 us | 0.00 us |
| 5 | Plateau | -40 C | 0.51% | 1.499 V | 0.00 us | 0.00 us |
| 5 | Plateau | 125 C | 0.68% | 1.460 V | 0.00 us | 0.00 us |
| 14 | 10 ms ramp to 1.6 V | -40 C | 0.58% | 1.494 V | 0.00 us | 0.00 us |
| 14 | 10 ms ramp to 1.6 V | 125 C | 0.75% | 1.453 V | 0.00 us | 0.00 us |
| 15 | 50 ms ramp to 1.6 V | -40 C | 0.59% | 1.493 V | 0.00 us | 0.00 us |
| 15 | 50 ms ramp to 1.6 V | 125 C | 0.77% | 1.453 V | 0.00 us | 0.00 us |
| 16 | Ripple | -40 C | 0.13% | 1.800 V | 0.42 us | 1.86 us |
| 16 | Ripple | 125 C | 0.046% | 1.800 V | 0.30 us | 1.90 us |
| 4 | Dip to 1.2 V | -40 C | 0.14% | 1.800 V | 0.34 us | 2.47 us |
| 4 | Dip to 1.2 V | 125 C | 0.043% | 1.800 V | 0.40 us | 2.47 us |
| 7 | Dip to 1.4 V | -40 C | 0.14% | 1.800 V | 0.50 us | 2.22 us |
| 7 | Dip to 1.4 V | 125 C | 0.043% | 1.800 V | 0.60 us | 2.11 us |
| 8 | Dip to 1.0 V | -40 C | 0.14% | 1.800 V | 0.27 us | 2.59 us |
| 8 | Dip to 1.0 V | 125 C | 0.043% | 1.800 V | 0.30 us | 2.67 us |
| 9 | Dip to 1.4 V, PD low | -40 C | 0.018% | 1.800 V | 0.50 us | 2.22 us |
| 9 | Dip to 1.4 V, PD low | 125 C | 0.031% | 1.800 V | 0.61 us | 2.11 us |
| 10 | Dip to 1.2 V, PD low | -40 C | 0.018% | 1.800 V | 0.33 us | 2.48 us |
| 10 | Dip to 1.2 V, PD low | 125 C | 0.031% | 1.800 V | 0.40 us | 2.47 us |
| 11 | Dip to 1.0 V, PD low | -40 C | 0.018% | 1.800 V | 0.28 us | 2.59 us |
| 11 | Dip to 1.0 V, PD low | 125 C | 0.031% | 1.800 V | 0.30 us | 2.67 us |
| 12 | Dip to 1.3 V, PD pulse | -40 C | 0.14% | 1.800 V | 0.40 us | 1.24 us |
| 12 | Dip to 1.3 V, PD pulse | 125 C | 0.15% | 1.800 V | 0.47 us | 1.15 us |
| 13 | Sag to 1.2 V | -40 C | 0.57% | 1.495 V | 0.00 us | 0.00 us |
| 13 | Sag to 1.2 V | 125 C | 0.75% | 1.454 V | 0.00 us | 0.00 us |

READY stays at 99.9% of the supply or more through the ripple, and the plateau holds it at
0.0003% of the supply or less. The need of the triangle is 1.450 V at -40 C, 1.418 V at 27 C
and 1.420 V at 125 C, where the guard rises at 1.493 V, 1.465 V and 1.453 V and falls at
1.485 V, 1.456 V and 1.440 V.

Every row of the supply bench is met at tt. On every ramp, the plateau and the sag READY rises
at the guard's trip during the ramp, with every output 0.50% to 0.77% from its band, and a lag
of 0. After a dip READY rises 2.1 us to 2.7 us after the supply returns, with the outputs
within 0.15% of their band, and it is high for at most 0.61 us while an output is out of band.
Under the ripple the outputs leave their band by up to about 2% for 0.30 us to 0.42 us after
each edge with READY high. The same command at slow, slow_lowr, fast and fast_highr meets
every row too. Over the five corners the worst figures are 0.85% for supply_ready (fast_highr,
125 C, 50 ms ramp), 0.83% for supply_ready_dip (fast_highr, 125 C, sag), 1.01 us for
supply_dip (slow, 125 C, dip to 1.4 V), 4.03 us for ready_lag (fast_highr, 125 C, dip to
1.0 V), 99.90% for supply_ripple (slow_lowr, 125 C) and a need of 1.390 V to 1.471 V (worst
slow_lowr, -40 C).

On the earlier circuit, with the ramp sense, the figures agreed with the waveforms of the same
runs read by hand. In the dip to 1.2 V at
-40 C the outputs leave their band about 25 ns after the supply starts to fall at 30 us, READY
falls at 30.81 us, the supply is back at 51.0 us, and READY rises at 51.47 us with the worst
output 3.3% off its band, back within it at 51.8 us. With PD released at 50% of the ramp at
-40 C the outputs lie within 0.011% of their settled values when the ramp ends, and READY rises
at 1168.28 us, 168.3 us after the ramp ends, with the outputs still within 0.011%.

The deck caps the step at 2 us on the releases, the plateau and the sag, at 50 ns on the dips,
at 100 ns under the ripple, and at 20 us and 40 us on the triangle and the slow ramps. Against
caps two to eight times finer at slow, -40 C, every band figure moved by 0.03% or less, the
need by 0.1 mV or less and every lag by 0.3% or less. A 100 ns cap read the READY rise after a
dip about 0.06% low, and a 400 ns cap let READY chatter after the dip to 1.0 V with PD low.
The slow ramps were later capped at 2 us, after a 20 us step left the post-dip latch at its
midpoint at fast, 125 C (note Post-dip latch held at its midpoint by a coarse step). Once the
ramp sense was gone every case was cut to end about 100 us after its last event, and the
startup deck to stop 100 us after its ramp, twenty times the 5 us lag limit of READY.

## 9 Trips with the lvt core, without the ramp sense

With the core PMOS at pfet_01v8_lvt 4/8 the need fell to 1.405 V to 1.472 V, while the guard
was left unchanged. The ramp sense was then removed and the falling-edge detector and post-dip
latch added (note READY level guard, sections 9 to 11), which move no trip by more than 4 mV.
The next table gives the trips, from `signoff sim signoff/pintail_bias.toml supply --corner
CORNER --at temp=-40,125 --at case=6 --samples 0 -j 2` at tt, slow, fast and slow_lowr
(schematic, mirrors extracted).

| Corner | Need | Rising trip | Falling trip | Falling trip less need | Hysteresis |
|---|---|---|---|---|---|
| tt, -40 C | 1.450 V | 1.499 V | 1.490 V | +40 mV | 8.6 mV |
| tt, 125 C | 1.417 V | 1.461 V | 1.448 V | +31 mV | 12.8 mV |
| slow, -40 C | 1.449 V | 1.499 V | 1.490 V | +42 mV | 8.9 mV |
| slow, 125 C | 1.405 V | 1.444 V | 1.431 V | +26 mV | 12.4 mV |
| slow_lowr, -40 C | 1.472 V | 1.546 V | 1.536 V | +64 mV | 9.3 mV |
| slow_lowr, 125 C | 1.469 V | 1.525 V | 1.512 V | +43 mV | 13.1 mV |
| fast, -40 C | 1.455 V | 1.507 V | 1.498 V | +43 mV | 8.8 mV |
| fast, 125 C | 1.445 V | 1.496 V | 1.483 V | +38 mV | 13.5 mV |

Every falling trip now lies above the need, by 26 mV to 64 mV, and every hysteresis is under
15 mV. The corner spread of the falling trip less the need is 38 mV, against the 30 mV goal,
widest between slow, 125 C and slow_lowr, -40 C, since the replica still copies the MONN diode
through MGIN0 and not the branch that sets the need. The window from the need to 1.6 V is
128 mV at slow_lowr, -40 C, where the rising trip leaves 54 mV to 1.6 V. With the earlier trip
sigma of 18 mV to 27 mV, three sigma does not fit that room, so the trips under mismatch, which
were not run on this circuit, are expected to miss the goal at slow_lowr until the trip sigma is
cut. The guard's input then moved onto MONP, which cut the trip sigma to 8.7 mV to 9.6 mV, and
the trips under mismatch meet their rows (note READY level guard, sections 15 and 16).

## 10 Runs

Every figure comes from `signoff sim` or `signoff run` of the supply, startup and top benches on
the schematic netlists of pb_core, pb_startup, pb_clamp and pb_ready, with the two mirrors from
their extracted layouts. The runs are listed below.

| Figures | Command |
|---|---|
| Guard trips and need, section 2 | `signoff sim signoff/pintail_bias.toml supply --corner CORNER --at temp=TEMP --at case=6 --samples 0`, and the same with `--samples 30 -j 2` for the mismatch table |
| Supply events, section 3 | `signoff sim signoff/pintail_bias.toml supply --corner tt --samples 0 -j 2 --out build/sim/supply` |
| Supply events as cases, section 8 | `signoff sim signoff/pintail_bias.toml supply --corner tt --samples 0 -j 2 --out build/sim/supply_tt` |
| Step caps and CPU time, section 8 | ngspice on copies of the run decks of `signoff sim signoff/pintail_bias.toml supply --corner slow --at temp=-40 --at case=N --samples 0`, with the caps scaled for the comparison |
| Slow ramps, section 3 | `signoff sim signoff/pintail_bias.toml startup --corner tt,slow,fast --at temp=-40,125 --at tramp=1e-2,5e-2 --samples 0 -j 2` |
| Start-up rows of the ramp sense, section 4 | the whole `signoff run signoff/pintail_bias.toml` of `make test` whose tables stood in the README before the level guard, fourth core |
| Slowest ramp held by the ramp sense | `signoff sim signoff/pintail_bias.toml startup --corner slow --at temp=-40 --at tramp=2e-3,3e-3,4e-3,5e-3,7e-3,1e-2,5e-2`, and the same at slow_lowr, 125 C and fast, 125 C, fourth core |
| Set currents, failures of section 6, top bench figures of section 4 | `signoff sim` runs of the startup and top benches with the third core |

The need of section 2 is the figure need_v of the supply bench. The hand readings and the
comparison of step caps in section 8 were made by short scripts run outside the project and
not kept. The mean and sigma of the
mismatch table were taken over the 30 samples that each run wrote in its post logs, by a short
script run outside the project and not kept. The set currents were read from the current of
MGR3 in copies of the 1 us run decks with that current saved, which are not kept. The MKHOLD
failure was found the same way on a copy of the 3 ms run deck at fast, 125 C. On a copy of the
1 us run deck at tt, 125 C, a supply step from 1.6 V to 1.98 V in 100 ns, 400 us after the
ramp, pulled HOLD low and left READY high.
