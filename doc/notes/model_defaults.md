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
by `make model-check` and by `make test`, asserts fifteen figures of the module at those
defaults and exits with 1 when one is off. At the defaults of the current cards the master at
27 C is 10.11 uA against the macro's 10.07 uA. The check fails as it should with RS set to
75 kohm (master 13.41 uA) or with the sources' onset removed (a source at 81% of its final
current 0.8 us after release).

The cards come from `make cards`, which runs `signoff sim signoff/pintail_bias.toml model
--corner tt,slow,fast,slow_lowr,fast_highr --samples 0 -j 2 --out build/cards` with extracted
mirrors and schematic other cells. The check figures come from `make model-check` on the
module at those defaults.
