# Model defaults and cards

The model bench wrote its fitted card into its run folder only, and no card was kept. The
module's own defaults were first guesses, which gave a master of 13.8 uA at tt, 27 C against
the macro's 10.0 uA, and the check deck printed figures without asserting any (Pintail-Bias
Design Review, section 4, R25). A deck that used the module without a card got a wrong macro
and nothing failed.

The bench now names the corner and itself in the card that it writes. `make cards` runs it at
every corner, copies the cards into `model/card_CORNER.spice` and writes the tt card into the
module's parameter defaults with `model/defaults.tcl`, so one command refits every card after a
circuit change. A test holds every default equal to the tt card, and `model/check.spice`, run
by `make model-check` and by `make test`, asserts seventeen figures of the module at those
defaults and exits with 1 when one is off. At the defaults of the current cards the master at
1.8 V, 27 C is 10.05 uA against the macro's 10.01 uA in the model bench's tt run. The check
fails as it should with RS set to 75 kohm (master 13.53 uA) or with the sources' start and
onset set to zero (a source at 99.8% of its final current 0.8 us after release).

The first refit on the pfet_01v8_lvt core moved vdd_min at tt from 1.317 V to 0.995 V, and the
check of the master at 1.0 V then failed at 0.62 of its value at 1.8 V against 0.2 at most.
That bound was set on the earlier core, whose knee lay above 1.3 V, while the macro now keeps
0.63 there. The check now asserts 0.5 to 0.75 on both sides, so a knee left out (0.97) and the
earlier knee (0.06) both fail it.

The cards come from `signoff sim signoff/pintail_bias.toml model --corner CORNER --samples 0
-j 2 --out build/cards`, run at each corner in turn with extracted mirrors and schematic other
cells, the run that `make cards` makes at every corner at once. The check figures come from
`make model-check` on the module at those defaults, and the failing cases from copies of
`model/check.spice` whose model line sets rs0 = 75e3, start_src = 0 and onset_src = 0,
vdd_min = 0.1, or vdd_min = 1.317 and vdd_width = 0.117.
