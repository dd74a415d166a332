# Model wake-up

## 1 One state

The first model woke every output on one first-order state with no delay, fitted to the 1%
settling time alone. The sources of the macro start about 0.7 us after the sinks, so 0.8 us
after PD release the model gave 9.2 uA on a source where the macro gave none (Pintail-Bias
Design Review, section 4, R27).

## 2 One stage on each side

The sinks and the sources were first given states of their own, each a first-order state
with a slew limit whose output turned on as a power of the state above an onset, fitted to
the 10%, 50%, 90% and 1% times. The worst output error over the wake-up, printed as
model_wake_err_pct, was 23.7% at tt and 12.1% to 88.3% at the other corners, each at a sink.
The four times were met within 11 ns, yet 0.3 us after release the sinks jump from zero to 35%
to 40% of their final current within 50 ns, as the core starts and its master overshoots to
1.6 times its final value, and then hold there for about 0.2 us while the core settles. A single smooth stage passes through the 10% and 50%
times on either side of that plateau and misses the jump by 24%.

## 3 Two stages

The turn-on now has two stages. A first share rises in proportion as the state crosses a band,
and the rest follows a power of the state above it. The bench fits each side to the last rise
through 10% to 90% of its final current in 10% steps and to its 1% time, so that a kick that
passes a share early and falls back does not count. For each first share and power the times
above the first share are linear in three unknowns and are solved by least squares, and the
band is then placed to fit the times below. On the core before its move to pfet_01v8_lvt the
worst error over the wake-up was 8.79% at tt, 4.32% at slow, 5.73% at fast and 5.35% at
slow_lowr, against the 10% of row model_wake_agreement.

At fast_highr the start of that core drove the sinks to 1.44 times their final current about
0.18 us after release. They fell back to 0.64 within 0.25 us and then settled. The model
followed the jump and the settling but not the spike, and the row was missed there at 93.1%. A
decaying kick term on the first stage, tried on the same run's wake-up table, raised the error
to 156%, because the spike lasted about 50 ns and a few nanoseconds of timing offset reached
its whole height. The row stays at 10%.

## 4 The pfet_01v8_lvt core

On the current core the worst error is 12.48% at tt, 3.11% at slow, 10.91% at fast, 6.72% at
slow_lowr and 88.88% at fast_highr, so tt and fast miss the row as well. At fast_highr the
sinks rise through 10% to 90% of their final current between 0.23 us and 0.28 us after
release, peak at 1.42 times it 0.41 us after release and settle within 1% at 1.49 us. The
single sink state of 541 ns follows neither the rise nor the peak, and the worst error lies at
0.22 us.

## 5 Runs

The single-stage figures come from `signoff sim signoff/pintail_bias.toml model --corner tt
--samples 0 -j 2 --out build/sim/model` and from `make cards` with that model. The two-stage
figures of the earlier core come from `make cards`, which runs `signoff sim
signoff/pintail_bias.toml model --corner tt,slow,fast,slow_lowr,fast_highr --samples 0 -j 2
--out build/cards`. The figures of the current core come from the same command run at each
corner in turn, and the peak at fast_highr from the wake-up table of that corner's run. In
every run the model is compared with the macro simulated with extracted mirrors and schematic
other cells.
