# READY after a short PD pulse

A PD pulse of 10 ns to 80 ns while READY was high let the wake-up run past 3 us, and a pulse of
20 ns to 60 ns let READY rise with an output up to 3.2% from its final value. No bench had
pulsed PD for less than 1 us, since the top bench holds PD for 5 us and the supply bench for
1 us. The pulse bench (`benches/pulse.spice`, rows pulse_wake and pulse_ready) now pulses PD
for 10, 20, 30, 40, 60, 80, 100 and 300 ns and 1 us through two inverters of
sky130_fd_sc_hd__inv_2 sizes, at every corner, at 1.6 V and 1.98 V and at -40 C and 125 C.

## 1 Failure

The table below gives the worst figure of each corner and supply over both temperatures and
the nine widths, on the circuit before the repair.

| Corner | Supply | Wake-up | Width | Output distance at READY rise | Width |
|---|---|---|---|---|---|
| tt | 1.6 V | 2.97 us | 60 ns | 0.25% | 30 ns |
| tt | 1.98 V | 2.66 us | 40 ns | 1.26% | 30 ns |
| slow | 1.6 V | 3.65 us | 80 ns | 0.09% | 40 ns |
| slow | 1.98 V | 3.33 us | 60 ns | 0.54% | 40 ns |
| fast | 1.6 V | 2.32 us | 40 ns | 0.41% | 60 ns |
| fast | 1.98 V | 2.11 us | 40 ns | 3.23% | 20 ns |
| slow_lowr | 1.6 V | 2.48 us | 60 ns | 0.74% | 80 ns |
| slow_lowr | 1.98 V | 2.19 us | 40 ns | 1.25% | 30 ns |
| fast_highr | 1.6 V | 3.51 us | 60 ns | 0.34% | 30 ns |
| fast_highr | 1.98 V | 3.15 us | 40 ns | 1.44% | 30 ns |

A pulse of 100 ns or more woke in 2.55 us or less with READY within 0.78% of final.

## 2 Causes

RH on CRH in pb_ready remembers that READY was high, and it was emptied in PD only through
MRHN, an nfet of 0.42/8 gated by QB. An 80 ns pulse at slow, 1.6 V, 125 C left RH at 1.14 V
and a 20 ns pulse at fast, 1.98 V, -40 C at 1.40 V. At the release PDB was high and QB still
high, because the guard holds the timer in reset until the outputs come up, so the set stack
fired and the post-dip latch joined CX to the timer. The wake-up then ran up to 1.3 us longer
than after a 1 us pulse.

The timer starts when the level guard on MONP releases. After a long PD, PBIAS starts at VDD and
the sources conduct late, when the core has nearly recovered from its start-up overshoot. A
20 ns pulse at fast, 1.98 V, -40 C left PBIAS at 1.39 V, so the sources and the guard came up
inside the overshoot. The sinks peaked at 1.79 times their final current, against 1.26 times
after a 1 us pulse, and READY rose 0.97 us after the release with a source 3.3% high, against
1.42 us and 0.51% after the 1 us pulse. With RH cleared by PDI and the old PD buffer, READY rose
after a 10 ns pulse at that corner with an output 5.49% from final, since the latch had hidden
this second fault.

## 3 Fix

pb_clamp holds the macro down for a time of its own from every PD rise. On the rise two nfets
in series, gated by PD and by a copy of PD delayed by a few nanoseconds, empty the hold node
ST, a MIM of about 0.4 pF, to 4 mV or less within the 10 ns of the shortest pulse at every
corner. About 0.8 Mohm of res_high_po from VDD refills it, and PDB, a NOR of PD and ST's
inverse, stays low until ST passes half the supply. The hold reads 146 ns to 297 ns from the PD
rise over the corners (207 ns at tt, 1.8 V, 27 C). A PD held longer than the hold releases at
its own fall, as before. The circuit holds no latch, so its operating point with PD low has ST
at VDD and PDB high. pb_ready also clears RH through an nfet of 0.42/0.5 gated by PDI, so no PD
pulse leaves RH charged at its release.

## 4 Attempts

The attempts are listed below with the worst figure of each over all 180 runs of the pulse
bench.

| Attempt | Design | pulse_wake | pulse_ready |
|---|---|---|---|
| 1 | Set-reset latch in pb_clamp, set by PD and cleared once PD is low and a hold of about 0.3 us has passed, RH cleared by PDI | 2.84 us, slow, 1.6 V, -40 C | 0.60%, fast, 1.98 V, -40 C |
| 2 | The same with a hold a fifth shorter | 2.75 us, slow, 1.6 V, -40 C | 0.71%, fast, 1.98 V, -40 C |
| 3 | One-shot clear of the hold node in place of the latch | 2.73 us, slow, 1.6 V, -40 C | 0.68%, fast, 1.98 V, -40 C |

The latch of the second attempt met both rows, but its operating point with PD low had a second
solution at the latch's midpoint (PDB 0.74 V at tt), where the model bench's core block did not
start. The third attempt is the design.

## 5 Runs

Every figure here comes from `signoff sim signoff/pintail_bias.toml pulse --corner
tt,slow,fast,slow_lowr,fast_highr --samples 0 -j 8`, on the schematic with the mirrors
extracted. The node readings (RH, PBIAS, ST and PDB) and the hold times came from copies of its
run decks with more nodes saved, run by hand with ngspice and not kept. The run with RH cleared
and the old PD buffer was the same command at fast, 1.98 V, -40 C and 10 ns to 30 ns, and the
hold at tt, 1.8 V, 27 C came from `--corner tt --at vdd=1.8 --at temp=27 --at width=10e-9`.
The whole sign-off run of the README, section 3, read the same worst figures as attempt 3. The
model bench's failure came from `signoff sim signoff/pintail_bias.toml model --corner tt
--samples 0`.
