# Model supply term

The first model's supply term was the master's slope in a run of the core alone with PBIAS
held from ground. In the macro PBIAS follows VDD, so MN3's drain moves with the supply and the
sources move about twice as much as the master. From 1.62 V to 1.98 V the outputs moved 2.5% at
tt and 3.2% at slow_lowr, -40 C, against 1.2% in the model, which missed by 2.77% at 1.98 V
there. vdd_min was fixed at 1.2 V, so at 1.26 V the model gave 95% too much (Pintail-Bias
Design Review, section 4, R26).

The bench now sweeps the whole macro from 0.9 V to 1.98 V at -40 C, 27 C and 125 C with the
outputs held, and fits the master's slope, each side's slope against the master and the knee
at each temperature, then a line through the three temperatures for each. At tt the master's
slope is 4.0 %/V at -40 C and 2.9 %/V at 125 C, and the sources add 4.4 %/V and 2.6 %/V to it,
while the sinks follow the master.

Below the need the master falls within about 0.4 V. At tt, -40 C it holds within 0.1% of its
supply line down to 1.58 V and falls to half near 1.33 V, and at 125 C the fall is spread over
twice the span. A logistic in VDD has an upper tail as slow as its lower one, so a logistic
through the macro's 10% and 90% points lies 1.8% low at 1.6 V, -40 C. The knee is therefore
1 - exp(-exp((VDD - vdd_min) / vdd_width)), which is sharp above and slow below, and
ln(-ln(1 - share)) of the macro's master over its supply line is fitted as a line in VDD where
the share lies between 5% and 98%. vdd_min is 1.317 V at tt, 27 C and 1.285 V to 1.357 V at the
other corners.

The model now agrees with the macro from 1.6 V to 1.98 V within 0.91% at tt and 1.14% at worst
(slow_lowr), against the 2% of row model_supply_agreement. Below the span no row holds it, and
at 1.26 V at tt its outputs lie 13% below the macro's at -40 C, 6% below at 27 C and within 1.4%
at 125 C, where the first model gave 95% too much. These low-supply figures come from the
supply tables of `signoff sim signoff/pintail_bias.toml model --corner tt -j 2 --out
build/sim/model`. The figures come from `make cards`,
which runs `signoff sim signoff/pintail_bias.toml model --corner
tt,slow,fast,slow_lowr,fast_highr --samples 0 -j 2 --out build/cards`, with extracted mirrors
and schematic other cells. The slopes at tt come from the macro sweep of the same run.
