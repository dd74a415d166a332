# startup_ready_slow out of reach

Row startup_ready_slow takes each output when READY rises on a supply ramp of 1 ms, 10 ms or
50 ms to the corner's supply, against its value settled at the end of the ramp, with a limit of
1%. It stays printed and unmet. This note gives its three attempts and the analysis that puts
it out of reach.

## 1 Attempts

The three attempts are listed below with the figure of each.

| Attempt | Design | startup_ready_slow | Record |
|---|---|---|---|
| 1 | Ramp sense holding the timer until the supply stopped, pfet_01v8 core | 10.8% at fast, -40 C, 50 ms ramp | note READY on a slow supply ramp, sections 4 to 6 |
| 2 | Level guard with a 0.3 V margin on the same core | 3.87%, with READY low at 1.6 V in 4 of 30 mismatch samples at slow_lowr | note READY level guard, section 8 |
| 3 | pfet_01v8_lvt core, guard on MONP, no ramp sense | 2.19% at fast_highr, -40 C, 50 ms ramp | note READY level guard, sections 15 and 16 |

The third figure comes from `signoff sim signoff/pintail_bias.toml startup --corner CORNER
--samples 0 -j 8` at each of the five corners, schematic with the mirrors extracted. There the
row reads 1.25% to 1.34% at tt, 1.65% to 1.93% at fast and 1.80% to 2.19% at fast_highr, and
is met at slow and slow_lowr, whose supply is 1.6 V.

## 2 Analysis

A ramp sense that releases READY within 5 us of the supply's end has a time constant of about
5 us, in which a 1 ms ramp to 1.8 V moves 9 mV and a 50 ms ramp to 1.98 V 0.2 mV, so it cannot
tell a slow ramp from a settled supply. The level guard instead releases READY at its rising trip, 1.45 V to 1.56 V
on the slow ramps, where every output lies within its band at that supply (row supply_ready,
0.69% or less on ramps of 10 ms and 50 ms to 1.6 V). From 1.6 V to 1.98 V the outputs then move
1.67% to 1.76%, the line slope that master_line bounds at 2%, so every trip below about 1.72 V
misses 1% of the value at 1.98 V, and every trip that lets READY rise at the minimum supply lies
below 1.6 V. No READY that rises before a slow ramp ends can meet the row at a corner whose
supply is 1.8 V or 1.98 V. READY on slow ramps is therefore judged against the band on ramps
that stop at 1.6 V (rows supply_ready and startup_held), and a system that needs the value at
the end of a slow ramp holds PD high until the supply has settled.
