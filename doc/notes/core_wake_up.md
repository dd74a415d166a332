# Core wake-up at high K M

The first sizing of attempt 4 used K = 16 and M = 8 with nfet_01v8 16/8 and pfet_01v8 16/4
units. It moved the master 1.48% at worst from 1.6 V to 1.98 V, but the top bench at tt, 27 C
printed a ready_err_pct of 9.12% and a ratio_err_pct of 9.32% against 1%, with t_wake_us at
2.81 us. NG carried 18 NMOS gates of 128 um2 and PG carried 17 PMOS gates of 64 um2, while MP1
conducts only an eighth of the master, so the core settled slowly after the injector released
and READY rose while the outputs were still low.

The fix was a smaller M and smaller units. M = 4 gives MP1 twice the current, and K = 32 keeps
K M at 128. Units of 8/4 for PMOS and 10/5 for NMOS cut the gate area on both lines. The adopted
core wakes in 2.72 us at slow, -40 C, against 2.39 us for the previous core and 3 us in the
wakeup row.

The figures come from `signoff sim signoff/pintail_bias.toml master --corner
tt,slow,fast,slow_lowr,fast_highr --at temp=-40,27,125 -j 2` and `signoff sim
signoff/pintail_bias.toml top --corner tt,slow --at temp=27,-40 -j 2` for each sizing and for
the previous core. In those runs the mirrors were simulated from their extracted layouts and
the other cells from their schematic netlists.
