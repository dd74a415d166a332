# Blocks at the crossings

## 1 Run

Each block's shortest bench was run once at slow, -40 C, at fast, 125 C with a 1.6 V supply,
and at both resistor crossings (slow transistors with low RS, fast transistors with high RS)
at -40 C and 125 C, by `make crossings-run`. The master bench ramps its own supply from 1.6 V
to 1.98 V, so it takes no supply setting. pb_nmirror and pb_pmirror are simulated from their
extracted layouts and the other cells from their schematic netlists. The top bench also ran
its 30 fixed-seed mismatch samples at every case, because the row ready_under_mismatch names
samples. Every figure below comes from that run's log.

These figures were taken while MN3 of the core fed PBIAS and before the level guard of
pb_ready. `make crossings-run` has not been run again on the present circuit. Its crossing
corners slow_lowr and fast_highr run every row of the configuration at -40 C and 125 C in the
whole sign-off run of the README, but the case of fast transistors at 125 C with a 1.6 V
supply has not been run on it.

## 2 Core

The master bench gave the figures below. The headroom columns are the least VSD - VSDsat of
MP2 and VDS - VDSsat of MN3 over the supply ramp.

| Case | Master | Line change | MP2 headroom | MN3 headroom |
|---|---|---|---|---|
| slow, -40 C | 7.14 uA to 7.25 uA | 1.60% | 0.727 V | 0.242 V |
| fast, 125 C | 14.94 uA to 15.12 uA | 1.19% | 0.617 V | 0.296 V |
| slow_lowr, -40 C | 10.31 uA to 10.50 uA | 1.80% | 0.674 V | 0.197 V |
| slow_lowr, 125 C | 15.50 uA to 15.70 uA | 1.31% | 0.573 V | 0.263 V |
| fast_highr, -40 C | 6.93 uA to 7.03 uA | 1.52% | 0.763 V | 0.267 V |
| fast_highr, 125 C | 10.23 uA to 10.34 uA | 1.06% | 0.706 V | 0.377 V |

## 3 Mirrors

The compliance bench gave the worst current change over the swing below.

| Case | Sinks | Sources |
|---|---|---|
| slow, -40 C | 0.761% | 0.782% |
| fast, 125 C, 1.6 V | 0.554% | 0.426% |
| slow_lowr, -40 C | 0.613% | 0.796% |
| slow_lowr, 125 C | 0.592% | 0.568% |
| fast_highr, -40 C | 0.725% | 0.575% |
| fast_highr, 125 C | 0.633% | 0.407% |

The block benches of the two mirrors have the tt, slow and fast corners only. pb_nmirror gave
a ratio error of 0.017% at slow, -40 C and 0.161% at fast, 125 C with 1.6 V, and pb_pmirror
0.221% and 0.014%.

## 4 Macro and READY

The top bench gave the nominal figures below.

| Case | Wake-up | Error at READY | Ratio error | Supply current | Sink pin | Source room |
|---|---|---|---|---|---|---|
| slow, -40 C | 2.72 us | 0.042% | 1.99% | 40.2 uA | 0.765 V | 0.855 V |
| fast, 125 C, 1.6 V | 1.79 us | 0.459% | 1.05% | 84.1 uA | 1.071 V | 0.853 V |
| slow_lowr, -40 C | 2.07 us | 0.283% | 2.39% | 57.9 uA | 0.731 V | 0.825 V |
| slow_lowr, 125 C | 1.90 us | 0.825% | 1.60% | 86.7 uA | 0.915 V | 0.815 V |
| fast_highr, -40 C | 2.30 us | 0.034% | 0.26% | 40.9 uA | 1.302 V | 1.266 V |
| fast_highr, 125 C | 2.09 us | 0.052% | 0.77% | 59.1 uA | 1.507 V | 1.282 V |

The greatest figures of the 30 mismatch samples at each case are listed below.

| Case | Wake-up | Error at READY | Ratio error |
|---|---|---|---|
| slow, -40 C | 2.90 us | 0.048% | 4.74% |
| fast, 125 C, 1.6 V | 1.82 us | 0.553% | 2.58% |
| slow_lowr, -40 C | 2.17 us | 0.421% | 4.87% |
| slow_lowr, 125 C | 1.95 us | 0.985% | 3.12% |
| fast_highr, -40 C | 2.43 us | 0.095% | 2.72% |
| fast_highr, 125 C | 2.16 us | 0.062% | 2.08% |

The start-up bench gave the figures below for the 1 us and the 1 ms ramp. startup_held
agreed with startup_ready within 0.000001% in every case, and the injector carried at most
0.00019% of the master after start.

| Case | READY after 1 us ramp | READY after 1 ms ramp | startup_ready, 1 us | startup_ready, 1 ms |
|---|---|---|---|---|
| slow, -40 C | 329 us | 1305 us | 0.0015% | 0.0053% |
| fast, 125 C, 1.6 V | 137 us | 1103 us | 0.0025% | 0.0026% |
| slow_lowr, -40 C | 189 us | 1165 us | 0.0014% | 0.0038% |
| slow_lowr, 125 C | 232 us | 1198 us | 0.0029% | 0.0012% |
| fast_highr, -40 C | 186 us | 1167 us | 0.0015% | 0.0024% |
| fast_highr, 125 C | 242 us | 1215 us | 0.0034% | 0.00084% |

## 5 Findings

No block stopped working in any case. The one row missed in the log is function_tt, which
holds the ratio error at 2% at tt, 27 C alone. Its figure of 2.39% at slow_lowr, -40 C lies
within the 4% of row function, which holds there.

The output error at READY under mismatch reached 0.985% at slow_lowr, 125 C, against 1%. The
nominal error there was 0.065% with the core of the third attempt, in a `signoff sim` of the
top bench at every corner and temperature made before the fourth core was taken in, and is
0.825% with the fourth, whose gate lines carry more units. This case is kept as a row.
ready_under_mismatch now runs its 30 samples at slow_lowr, 125 C as well as at slow, -40 C,
and its margin stays small until the READY timer is lengthened at that corner.

Wake-up under mismatch reached 2.90 us at slow, -40 C against the 3 us of row wakeup, which
is judged on the nominal run. The ratio error of single samples reached 4.87%, which the
ratio_sigma rows judge as a sigma and row function does not judge under mismatch.
