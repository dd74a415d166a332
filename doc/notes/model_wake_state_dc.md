# Model wake state lost in the DC sweep

In the first whole run with the guard on MONP, row model_supply_agreement read 5.98e14% at
slow, worst at src0, 125 C, 1.6 V. The model's hot supply sweep gave sinks of 1.4e6 A and
sources of 6.3e7 A, while the card fitted at slow was sound (tau_src 43 ns, slew_src 0.039).
ngspice reported a singular matrix at the wake-state nodes and fell back on gmin and source
stepping.

The wake state follows its target through a slewing rate, (target - w) / (tau (1 + |target -
w| / limit)). Far from the target this rate flattens to limit / tau, so its derivative tends to
zero. The DC solve starts the state at 0 with a target of 1, Newton's first step overshoots by
about 1 / limit, 26 at a limit of 0.039, and from there the flat rate gives no slope to return
on. Fits at the other corners had larger limits, and the first Newton step stayed near the
target.

The model now clamps the state to -0.5 .. 1.5 inside the slew term only, which a settled or
waking state never leaves, so the rate is linear far out and the transient is unchanged. The
same run then read 1.11% at slow, and 1.04% to 1.12% at tt, fast, slow_lowr and fast_highr,
with model_agreement and model_wake_agreement unchanged at tt, slow and fast_highr, where runs
before the change were at hand.

The failing run was the whole `signoff run signoff/pintail_bias.toml` of a clean-clone CI,
and the repaired figures come from `signoff sim signoff/pintail_bias.toml model --corner CORNER
--samples 0` at each corner, with the macro on the schematic and the mirrors extracted.
