# Model supply term

The first model's supply term was the master's slope in a run of the core alone with PBIAS
held from ground. In the macro PBIAS follows VDD, so MN3's drain moves with the supply and the
sources move about twice as much as the master. From 1.62 V to 1.98 V the outputs moved 2.5% at
tt and 3.2% at slow_lowr, -40 C, against 1.2% in the model, which missed by 2.77% at 1.98 V
there. vdd_min was fixed at 1.2 V, so at 1.26 V the model gave 95% too much (Pintail-Bias
Design Review, section 4, R26).

The bench now sweeps the whole macro from 0.9 V to 1.98 V at -40 C, 27 C and 125 C with the
outputs held, and fits the master's slope, each side's slope against the master and the knee
at each temperature, then a line through the three temperatures for each. In the current tt
card the master's slope is 4.1 %/V at -40 C and 3.2 %/V at 125 C, the sources add 0.26 %/V
and 0.10 %/V to it, and the sinks follow it within 0.2 %/V.

On the core before its move to pfet_01v8_lvt the master fell within about 0.4 V below the need.
At tt, -40 C it held within 0.1% of its supply line down to 1.58 V and fell to half near
1.33 V, and at 125 C the fall was spread over twice the span. A logistic in VDD has an upper
tail as slow as its lower one, so a logistic through the macro's 10% and 90% points lay 1.8%
low at 1.6 V, -40 C. The knee is therefore 1 - exp(-exp((VDD - vdd_min) / vdd_width)), which
is sharp above and slow below, and ln(-ln(1 - share)) of the macro's master over its supply
line is fitted as a line in VDD where the share lies between 5% and 98%. On the current core
the master at tt holds within 0.1% of its supply line down to 1.48 V at -40 C and 1.58 V at
125 C and falls to half near 0.95 V. vdd_min is 0.995 V at tt, 27 C and 0.907 V to 1.099 V at
the other corners.

The model agrees with the macro from 1.6 V to 1.98 V within 1.04% at tt and 1.12% at worst
(fast_highr), against the 2% of row model_supply_agreement. Below the span no row holds it. At
1.26 V at tt its sinks lie within 1.8% of the macro's from -40 C to 125 C, while its sources,
with 0.36 V across them, lie 58% above the macro's at -40 C, 12% above at 27 C and within 0.5%
at 125 C. The first model gave 95% too much there.

The current figures come from `signoff sim signoff/pintail_bias.toml model --corner CORNER
--samples 0 -j 2 --out build/cards`, run at each corner in turn, with extracted mirrors and
schematic other cells. The slopes and the knee are those of the committed cards, and the
figures at tt below 1.6 V come from the supply tables of the tt run. The figures of the core
before pfet_01v8_lvt came from `make cards` on that core.
