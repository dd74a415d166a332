# READY on a slow supply ramp

## 1 Design

On a 1 ms supply ramp with PD low, the first cut raised READY at a supply of 0.8 V to 1.12 V,
with outputs 16% to 84% from their settled values. Its replica check compared currents of the
macro itself, which a starved macro scales alike. pb_ready now holds the timer in reset with a
supply guard that senses the ramp rate, and READY rises only after the supply has stopped.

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

## 2 Trip against need

The need is the supply above which every output stays within 1% of its value at 1.6 V, and it
includes the master's line change over that span. The trip of a ramp guard is a ramp rate,
so the table gives the slowest ramp from 0 V to the corner supply that still held READY until
the supply stopped, and the first that did not. The last column is the supply at which READY
rose on the 1 ms ramp of row startup_ready.

| Corner | Need | Outputs within 10% | Slowest ramp held | First ramp missed | READY supply on 1 ms |
|---|---|---|---|---|---|
| slow, -40 C | 1.540 V | 1.456 V | 10 ms, 0.16 V/ms | 50 ms, none tried between | 1.60 V |
| slow_lowr, 125 C | 1.543 V | 1.445 V | 5 ms, 0.32 V/ms | 7 ms | 1.60 V |
| fast, 125 C | 1.523 V | 1.412 V | 4 ms, 0.50 V/ms | 5 ms | 1.98 V |

The slowest ramp held is at least four times slower than the 1 ms ramp of the specification
at each of the three corners. On every ramp it covers, READY rises at the final supply, above
the need. The set currents of section 1 were read with the core of the third attempt, and the
slowest ramps held at slow_lowr and fast, 125 C were the same with that core.

## 3 Start-up figures

The next table gives both start-up rows at every corner and both temperature ends. Row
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

## 4 Release delay

After the supply stops, POR decays along the subthreshold curve of MPORD, so the timer starts
after about C n Vt times 32 over the set current. This is one twentieth to one thirtieth of
the slowest ramp covered, and it cannot be shortened without lowering that ramp. READY rises 110 us to
420 us after a 1 us ramp. The startup deck therefore runs 1 ms past the ramp, with its step
capped at a thousandth of the ramp and at least 50 ns.

## 5 Failures met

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

## 6 Runs

Every figure comes from `signoff sim` or `signoff run` of the startup and top benches on the
schematic netlists of pb_core, pb_startup, pb_clamp and pb_ready, with the two mirrors from
their extracted layouts. The runs are listed below.

| Figures | Command |
|---|---|
| Start-up rows, every corner | the whole `signoff run signoff/pintail_bias.toml` of `make test` whose tables stand in the README, fourth core |
| Slowest ramp held and need | `signoff sim signoff/pintail_bias.toml startup --corner slow --at temp=-40 --at tramp=2e-3,3e-3,4e-3,5e-3,7e-3,1e-2,5e-2`, and the same at slow_lowr, 125 C and fast, 125 C, fourth core |
| Set currents, failures of section 5, top bench figures of section 3 | `signoff sim` runs of the startup and top benches with the third core |

The need was read from the output tables of the 50 ms ramps by a short script run outside
the project and not kept. The set currents were read from
the current of MGR3 in copies of the 1 us run decks with that current saved, which are not
kept. The MKHOLD failure was found the same way on a copy of the 3 ms run deck at fast, 125 C.
On a copy of the 1 us run deck at tt, 125 C, a supply step from 1.6 V to 1.98 V in 100 ns,
400 us after the ramp, pulled HOLD low and left READY high.
