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
the supply stopped, and the first that did not.

| Corner | Need | Outputs at 90% | Set current | Slowest ramp held | First ramp missed | READY supply on 1 ms |
|---|---|---|---|---|---|---|
| slow, -40 C | 1.543 V | 1.342 V | 11.2 nA | 10 ms, 0.16 V/ms | none up to 10 ms | 1.60 V |
| slow_lowr, 125 C | 1.521 V | 1.291 V | 25.0 nA | 5 ms, 0.32 V/ms | 7 ms | 1.60 V |
| fast, 125 C | 1.514 V | 1.262 V | 32.7 nA | 4 ms, 0.50 V/ms | 5 ms | 1.98 V |

The slowest ramp held is at least four times slower than the 1 ms ramp of the specification
at each of the three corners. On every ramp it covers, READY rises at the final supply, above
the need.

## 3 Start-up figures

The next table gives both start-up rows at every corner and both temperature ends. Row
startup_ready takes the output at READY against its value at the end of the run, and row
startup_held against its value settled at the supply present when READY rises.

| Corner | Temp | Ramp | READY at | startup_ready | startup_held |
|---|---|---|---|---|---|
| tt | -40 C | 1 us | 192 us | 0.0012% | 0.0012% |
| tt | -40 C | 1 ms | 1171 us | 0.016% | 0.016% |
| tt | 125 C | 1 us | 236 us | 0.0026% | 0.0026% |
| tt | 125 C | 1 ms | 1205 us | 0.0012% | 0.0012% |
| slow | -40 C | 1 us | 342 us | 0.0015% | 0.0015% |
| slow | -40 C | 1 ms | 1318 us | 0.0042% | 0.0042% |
| slow | 125 C | 1 us | 427 us | 0.0031% | 0.0031% |
| slow | 125 C | 1 ms | 1392 us | 0.0012% | 0.0012% |
| fast | -40 C | 1 us | 106 us | 0.0076% | 0.0076% |
| fast | -40 C | 1 ms | 1086 us | 0.0001% | 0.0001% |
| fast | 125 C | 1 us | 129 us | 0.0044% | 0.0044% |
| fast | 125 C | 1 ms | 1101 us | 0.0003% | 0.0003% |
| slow_lowr | -40 C | 1 us | 185 us | 0.0018% | 0.0018% |
| slow_lowr | -40 C | 1 ms | 1162 us | 0.0021% | 0.0021% |
| slow_lowr | 125 C | 1 us | 215 us | 0.0021% | 0.0021% |
| slow_lowr | 125 C | 1 ms | 1181 us | 0.0027% | 0.0027% |
| fast_highr | -40 C | 1 us | 188 us | 0.0023% | 0.0023% |
| fast_highr | -40 C | 1 ms | 1168 us | 0.069% | 0.069% |
| fast_highr | 125 C | 1 us | 242 us | 0.0033% | 0.0033% |
| fast_highr | 125 C | 1 ms | 1214 us | 0.0014% | 0.0014% |

At tt, 27 C on a 1 ms ramp both rows print 0.00076%. READY rises after the supply has stopped,
so startup_ready reads the outputs at the supply where they settle and the master's line
change of up to 3.8% does not enter it. Both rows therefore agree within 0.001%.

The top bench is unchanged by the guard, because the clamps hold POR at VSS and HOLD at VDD in
PD. At tt it gives a wake-up of 1.71 us to 1.86 us, a READY fall of 3.0 ns to 4.2 ns and a
supply current of 65.6 uA at 27 C. Over 30 mismatch samples at slow, -40 C the output error at
READY is at most 0.039%.

## 4 Release delay

After the supply stops, POR decays along the subthreshold curve of MPORD, so the timer starts
after about C n Vt times 32 over the set current. This is one twentieth to one thirtieth of
the slowest ramp covered, and it cannot be shortened without lowering that ramp. READY rises 106 us to
427 us after a 1 us ramp. The startup deck therefore runs 1 ms past the ramp, with its step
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

Every figure comes from `signoff sim` runs of the startup and top benches on the schematic
netlists of pb_core, pb_startup, pb_clamp and pb_ready, with the two mirrors from their
extracted layouts. The runs are listed below.

| Figures | Command |
|---|---|
| Start-up rows, every corner | `signoff sim signoff/pintail_bias.toml startup -j 2` |
| Start-up rows, tt, 27 C | `signoff sim signoff/pintail_bias.toml startup --corner tt --at temp=27 --at tramp=1e-3 -j 2` |
| Slowest ramp held | `signoff sim signoff/pintail_bias.toml startup --corner slow --at temp=-40 --at tramp=2e-3,3e-3,4e-3,5e-3,7e-3,1e-2 -j 2`, and the same at slow_lowr, 125 C and fast, 125 C |
| Need | `signoff sim signoff/pintail_bias.toml startup --corner slow --at temp=-40 --at tramp=5e-2 -j 2`, and the same at slow_lowr, 125 C and fast, 125 C |
| Top bench, tt | `signoff sim signoff/pintail_bias.toml top --corner tt --samples 0 -j 2` |
| Mismatch at slow | `signoff sim signoff/pintail_bias.toml top --corner slow --samples 30 -j 2` |

The need was read from the output tables of the 50 ms ramps. The set currents were read from
the current of MGR3 in copies of the 1 us run decks with that current saved, which are not
kept. The MKHOLD failure was found the same way on a copy of the 3 ms run deck at fast, 125 C.
On a copy of the 1 us run deck at tt, 125 C, a supply step from 1.6 V to 1.98 V in 100 ns,
400 us after the ramp, pulled HOLD low and left READY high.
