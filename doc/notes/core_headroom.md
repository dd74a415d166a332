# Core headroom at the minimum supply

## 1 Design

The core keeps K = 32 and M = 4. MP1, MP2 and MP3 are pfet_01v8_lvt units of 4/8, whose VSG is
about 267 mV below that of the former pfet_01v8 8/4 units at equal gate area. The longer PMOS
units slow PG, so MN1 and MN2 moved from nfet_01v8 10/5 to 8/4 units, which cuts the gate of
each unit on NG from 50 um2 to 32 um2 at the same W/L. RS moved to the kit width of 1.41 um and
its length was set for 10 uA at tt, 27 C. The adopted sizes are listed below.

| Device | Units | Unit |
|---|---|---|
| MP1 | 1 | pfet_01v8_lvt 4/8 |
| MP2 | 4 | pfet_01v8_lvt 4/8 |
| MP3 | 4 | pfet_01v8_lvt 4/8 |
| MN1 | 1 | nfet_01v8 8/4 |
| MN2 | 32 | nfet_01v8 8/4 |
| RS | 1 | res_high_po 1.41/376.6, 87 kohm at tt |

The need is the supply at which the first output falls 1% below its value at 1.6 V, read as
need_v from case 6 of the supply bench, a slow triangle. Its project row is 1.50 V at every
corner and temperature, with 1.45 V as the design target.

## 2 Runs

Every figure here comes from the schematic netlists of pb_core, pb_startup, pb_clamp and
pb_ready with pb_nmirror and pb_pmirror extracted from their layouts, capacitance only. The runs
are listed below, each with the label that the later tables use.

| Run | Command |
|---|---|
| need | `signoff sim signoff/pintail_bias.toml supply --corner tt,slow,fast,slow_lowr,fast_highr --at temp=-40,27,125 --at case=6 --samples 0 -j 2` |
| need6 | `signoff sim signoff/pintail_bias.toml supply --corner slow_lowr,tt,fast --at temp=-40,125 --at case=6 --samples 0 -j 2` |
| master | `signoff sim signoff/pintail_bias.toml master --corner tt,slow,fast,slow_lowr,fast_highr --at temp=-40,27,125 --samples 0 -j 2` |
| wake | `signoff sim signoff/pintail_bias.toml top --corner slow --at temp=-40 --samples 0` |
| top | `signoff sim signoff/pintail_bias.toml top --corner tt,slow,fast,slow_lowr,fast_highr --at temp=-40,27,125 --samples 0 -j 2` |
| toptt | `signoff sim signoff/pintail_bias.toml top --corner tt --at temp=27 --samples 0` |
| hot | `signoff sim signoff/pintail_bias.toml top --corner tt,slow_lowr --at temp=27,125 --samples 0 -j 2` |
| cross | `signoff sim signoff/pintail_bias.toml top --corner slow_lowr,fast_highr --at temp=125,-40 --samples 0 -j 2` |
| nominal | `signoff sim signoff/pintail_bias.toml loop_gain --corner tt --samples 0` |
| loop | `signoff sim signoff/pintail_bias.toml loop_gain --corner tt,slow,fast,slow_lowr,fast_highr --samples 0 -j 2` |
| compliance | `signoff sim signoff/pintail_bias.toml compliance --corner tt,slow,fast,slow_lowr,fast_highr --at temp=-40,27,125 --samples 0 -j 2` |
| startup | `signoff sim signoff/pintail_bias.toml startup --corner tt,slow,fast,slow_lowr,fast_highr --at temp=-40,125 --at tramp=1e-6,1e-3,1e-2,5e-2 --samples 0 -j 2` |
| systematic | `signoff sim signoff/pintail_bias.toml mismatch --corner tt,slow,fast,slow_lowr,fast_highr --at temp=-40,27,125 --samples 0 -j 2` |
| mismatch | `signoff sim signoff/pintail_bias.toml mismatch --corner tt,slow --samples 30 -j 2` |

The master bench stops on the lvt units (section 8), so every master figure comes from a copy of
the project in which only its probe of MP2A names the lvt device. The wake-up is the top bench's
t_wake_us, the later of READY rising and the last exit of an output from its 1% band. Where the
outputs settle well before READY, the times of both are given.

## 3 Attempt 1, lvt PMOS with NMOS 10/5

The first attempt is the core with only MP1, MP2 and MP3 moved to lvt 4/8, NMOS units of 10/5
and RS 1/264.7. Its figures are listed below.

| Figure | Value | Where | Run |
|---|---|---|---|
| need_v | 1.417 V to 1.472 V | worst slow_lowr, -40 C | need6 |
| master_line | 1.12% to 1.65% | worst slow, -40 C | master |
| t_wake_us | 2.51 us, outputs settled at 1.58 us | slow, -40 C | wake |
| idd_ua | 71.9 uA | tt, 27 C | hot |
| imaster_ua | 10.17 uA | tt, 27 C | nominal |
| ready_err_pct | 0.93% | slow_lowr, 125 C | hot |
| feed_room_v | 0.108 V | slow_lowr, -40 C | master |

The need meets the 1.50 V row and misses the 1.45 V target at slow_lowr, -40 C and 125 C, and at
fast, -40 C. RS at 1 um has no layout in the kit's generator.

## 4 Attempt 2, NMOS 8/4, adopted

The NMOS units became 8/4 and RS 1.41/376.6, trimmed on the nominal run to 10.005 uA. The top
bench at slow, -40 C was run first, and then every other bench. The figures are listed below.

| Figure | Value | Where | Run |
|---|---|---|---|
| need_v | 1.390 V to 1.471 V | worst slow_lowr, -40 C | need |
| master_line | 1.16% to 1.70% | worst slow, -40 C | master |
| t_wake_us | 2.52 us, outputs settled at 1.48 us | slow, -40 C | wake |
| idd_ua | 70.8 uA | tt, 27 C | top |
| imaster_ua | 10.005 uA | tt, 27 C | nominal |
| ready_err_pct | 0.26% | slow_lowr, 125 C | top |
| feed_room_v | 0.111 V | slow_lowr, -40 C | master |

The need exceeds the 1.45 V target at four points, 1.471 V at slow_lowr, -40 C, 1.469 V at
slow_lowr, 125 C, 1.455 V at fast, -40 C and 1.450 V at tt, -40 C. The outputs settle 0.10 us
sooner than in attempt 1 at slow, -40 C and 0.38 us sooner at slow_lowr, 125 C, so READY there
rises with the outputs 0.26% from final, against 0.93%. READY's own time still sets t_wake_us at
slow, -40 C.

master_line rises from 1.65% to 1.70%, because the shorter MN2 units read a gds / I of 0.15 /V
at slow, -40 C. It meets the 2% row and misses the 1.5% target. The other rows of the benches
hold at every corner and temperature run, at the worst points listed below.

| Row | Worst | Where | Run |
|---|---|---|---|
| master_range | 6.94 uA to 15.46 uA | fast_highr, -40 C and slow_lowr, 125 C | master |
| mp2_headroom | 0.297 V | slow_lowr, 125 C | master |
| loop_gain | 0.362 | slow_lowr, 125 C | loop |
| wakeup | 2.52 us | slow, -40 C | top |
| pd_current | 0.118 uA | fast, 125 C | top |
| pd_lines | 1.28 mV | fast_highr, 125 C | top |
| sink_compliance, source_compliance | 0.25%, 0.45% | slow_lowr, 125 C and slow, -40 C | compliance |
| startup, startup_release | 7.06 uA, 0.0002% | fast_highr, -40 C and 125 C, 1 us ramp | startup |
| startup_ready, startup_held | 0.069% | fast, -40 C, 1 us ramp | startup |
| systematic | 0.31% | slow_lowr, 125 C | systematic |
| ratio sigma, tt | 0.76% | ISRC3 | mismatch |
| ratio sigma, slow | 1.03% | ISRC3 | mismatch |

startup_ready_slow, which stands in the pending list, reads 2.49% at fast_highr, -40 C on the 50
ms ramp in the startup run.

## 5 Attempt 3, NMOS 16/4

Units of 16/4 put MN1 deeper into weak inversion and lower I RS when hot, with RS 1.41/331.0.
Its figures are listed below.

| Figure | Value | Where | Run |
|---|---|---|---|
| need_v | 1.400 V to 1.469 V | worst slow_lowr, -40 C | need6 |
| master_line | 1.09% to 1.68% | worst slow, -40 C | master |
| t_wake_us | 2.40 us, outputs settled at 1.53 us | slow, -40 C | wake |
| idd_ua | 70.8 uA | tt, 27 C | toptt |
| imaster_ua | 10.007 uA | tt, 27 C | nominal |

The need at slow_lowr, 125 C falls from 1.469 V to 1.438 V, but the worst need stays at
slow_lowr, -40 C. With twice the gate area on NG the outputs at slow_lowr, 125 C settle at
1.79 us, against 1.57 us in attempt 2, and READY there rises with them 0.67% from final (run
cross). It was not adopted, because the READY margin at that corner matters more than a need
below the worst one.

## 6 Other NMOS units

Other units were tried for the line at one unit size for MN1 and MN2. Each was trimmed to 10 uA
on the nominal run and read with the wake run and the master run at slow, -40 C, listed below.

| Unit | RS | master_line, slow, -40 C | t_wake_us | Outputs settled |
|---|---|---|---|---|
| 4/4 | 1.41/462.4 | 1.77% | not run | not run |
| 8/8 | 1.41/462.7 | 1.63% | 2.72 us | 2.55 us |
| 16/8 | 1.41/381.3 | 1.61% | 3.50 us | 3.50 us |
| 12/3 | 1.41/331.7 | 1.87% | 2.44 us | 1.37 us |
| 24/4 | 1.41/313.5 | 1.67% | 2.27 us | 2.06 us |

No unit reaches 1.5%. MN2 runs in weak inversion with a gm / I near 30 /V at slow, -40 C, where
its gds / I reads 0.15 /V in units of 8/4 and 4/4 alike, and units twice as long gain only about
0.07% of line. With the weak-inversion weights of 0.21 for MN2 and 1.21 for MP2, MN2 accounts
for about 1.1% of the 1.70% and MP2, at a gds / I of 0.013 /V at 1.6 V, for about 0.55%. Units
of 4/4 also left MP2 0.126 V above saturation at slow_lowr, 125 C, where the line reached 2.86%.
Units of 16/8 miss the 3 us wake-up row.

## 7 Where the need is set

Case 6 of the need run at slow_lowr shows two different limits. At -40 C and 1.45 V the master
and the sinks are 0.83% and 0.84% below their 1.6 V values and the sources 1.47%, so the PBIAS
feed cascode in pb_nmirror sets the need, with 0.111 V over saturation at 1.6 V. At 125 C and
1.45 V the master is 1.44% low, because the RS branch runs out of room. MP1 takes a VSG of
1.01 V at 3.8 uA, I RS is 0.30 V, and MN2 is left 0.14 V of VDS with a gds / I of 0.35 /V. These
operating points come from the need run's deck at slow_lowr, 125 C held at 1.6 V, 1.5 V and
1.45 V outside the sign-off. The cold need falls only with more room for the feed cascode, and
the hot need with a lower VSG of MP1 or a lower I RS.

## 8 Failures

The master bench reads MP2A through the device name sky130_fd_pr__pfet_01v8, which the lvt units
no longer carry, so on the lvt core it stops with no such vector mp2_vds at every corner, and
rows master_range, master_line, mp2_headroom and feed_headroom are not measured. The core deck
of the model bench reads MP1 the same way. Both decks now name sky130_fd_pr__pfet_01v8_lvt. The
figures of sections 3 to 6 and of section 9 that come from these benches were run in a copy of
the project with that fix alone, before it was made in the project.

## 9 Planted fault

tests/faults/reference_units_lvt.patch puts the 32 MN2 units on nfet_01v8_lvt. On a patched copy
the nominal run reads 16.10 uA, so row master_nominal fails. gm RS drifts 10.39% to 11.65% from
its 27 C value over -40 C to 125 C at slow, fast, slow_lowr and fast_highr and 10.98% at tt,
from the model bench's core runs. That bench stops at tt, slow, fast and slow_lowr before it
prints, and prints gmr_drift_pct only at fast_highr, 10.69%, so the fault on row gmr_drift_all
is still not counted as caught.
