# Model READY level

The first model drove READY as VDD times a logistic of the wake state about a fitted level,
with a fixed width of 1e-3. The level was fitted at 0.991 to 0.999, where the first-order wake
state approaches 1 only within a few widths, so READY settled at 71% to 87% of VDD (Pintail-Bias
Design Review, section 4, R24). A logic input on READY would read it as low at some corners.

READY now has a state of its own, a first-order timer that follows the enable and passes its
trip of one half at the READY time of the macro. The timer settles at 1, about ten thousand
widths above the trip, so READY settles at VDD. The width is fitted from the macro's READY rise
time between 10% and 90% of VDD. The model bench prints READY's settled level as
model_ready_high_pct, held at 95% of VDD or more by row model_ready_high, and its rise time as
model_ready_rise_ns beside the macro's.

In `make cards`, which runs `signoff sim signoff/pintail_bias.toml model --corner
tt,slow,fast,slow_lowr,fast_highr --samples 0 -j 2 --out build/cards`, the model's READY
settles at 99.995% to 99.998% of VDD, the same as the macro's, and rises within 3 ns of the
macro's READY after PD release at every corner. Its rise time reads about 8 ns against 0.9 ns
to 3.5 ns for the macro, set by the simulator's time step on the timer. The macro is simulated
there with extracted mirrors and schematic other cells.
