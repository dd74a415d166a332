# ============================================================================
# Makefile    Pintail-Bias netlists, benches, tests and sign-off
# ============================================================================

CELLS    := pb_core pb_startup pb_nmirror pb_pmirror pb_clamp pb_ready
CONFIG   := signoff/pintail_bias.toml
CONFIGS  := $(CONFIG) signoff/pb_nmirror.toml signoff/pb_pmirror.toml
MIRRORS  := pb_nmirror pb_pmirror
LAYOUTS  := $(foreach cell,$(MIRRORS),build/layout/$(cell)/$(cell).mag)
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   := $(or $(PYTHON_EXE),python3)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIM      := signoff sim $(CONFIG)
SHEET    := build/datasheet
empty    :=
space    := $(empty) $(empty)
comma    := ,
BENCHES  := top pulse master compliance startup loop loop_gain supply
CORNERS  := tt slow fast slow_lowr fast_highr
TRIANGLE := 6

.PHONY: all netlist layout model model-check cards pictures test measure signoff release typical \
        slow fast crossings mc temp sweep trips crossings-run datasheet readme clean

all: netlist layout model typical

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS) build/generated/pb_nmirror.sch

# The mirror schematics are written by a script; sign-off compares the
# committed sheets with a fresh copy in build/generated.
build/generated/pb_nmirror.sch: xschem/mirror_schematics.tcl xschem/mirror_sizes.tcl
	tclsh xschem/mirror_schematics.tcl build/generated

# xschem exits 1 without a netlist where HOME has no .xschem, so create it.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layout: $(LAYOUTS)

# Magic exits 0 after a script error, so the drawn cell is checked instead.
build/layout/%.mag: layout/mirror_rows.tcl layout/pb_nmirror.tcl layout/pb_pmirror.tcl \
                    xschem/mirror_sizes.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/$(notdir $*).tcl < /dev/null > build/layout/$(notdir $*).log 2>&1
	@grep -q "^Error" build/layout/$(notdir $*).log && { cat build/layout/$(notdir $*).log; exit 1; } || true
	@test -s $@ || { echo "magic drew no $(notdir $*)"; exit 1; }

pictures: layout
	$(PYTHON) doc/layout/pictures.py $(MIRRORS)

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------

model: build/model/pintail_bias.osdi

build/model/pintail_bias.osdi: model/pintail_bias.va
	@mkdir -p build/model
	openvaf $< -o $@

# The model at its defaults, the tt card, against the figures that the check
# deck asserts; ngspice exits non-zero when one is off.
model-check: model
	ngspice -b model/check.spice

# Fits the model at every corner, copies each corner's card into model/ and
# writes the tt card into the module's defaults. Rerun after a circuit change.
# A missed row still leaves every card, while a failed fit leaves none and
# stops the copy.
cards: netlist layout model
	-$(SIM) model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2 --out build/cards
	@for corner in $(CORNERS); do \
	    cp build/cards/spec/model/$$corner/card.spice model/card_$$corner.spice || exit 1; \
	done
	tclsh model/defaults.tcl model/card_tt.spice model/pintail_bias.va
	$(MAKE) model model-check

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: measure model-check signoff

measure: netlist layout
	tclsh tests/run.tcl

# Every configuration runs, and the target fails if any of them failed.
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# The release bars leave nothing open. Each configuration's verdict is kept
# in build/release/ for the README.
release: netlist layout
	@mkdir -p build/release
	@status=0; for config in $(CONFIGS); do \
	    log=build/release/$$(basename $$config .toml).log; \
	    signoff run $$config --release > $$log 2>&1 || status=1; \
	    tail -n 3 $$log; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Corner sets
# ----------------------------------------------------------------------------

typical: netlist layout
	$(SIM) top --corner tt --at temp=27

slow: netlist layout
	$(SIM) $(BENCHES) --corner slow --samples 0

fast: netlist layout
	$(SIM) $(BENCHES) --corner fast --samples 0

crossings: netlist layout
	$(SIM) $(BENCHES) --corner slow_lowr,fast_highr --samples 0

mc: netlist layout
	$(SIM) mismatch --corner tt,slow --samples 30

temp: netlist layout
	$(SIM) top master --corner tt --samples 0

# ----------------------------------------------------------------------------
# Outside the sign-off
# ----------------------------------------------------------------------------

sweep: netlist layout
	$(SIM) master --corner slow,fast,slow_lowr,fast_highr

# The READY guard's trips over 30 mismatch samples on the slow triangle,
# judged by the rows of benches/trips.toml; about 180 runs, outside CI.
trips: netlist layout
	-signoff sim benches/trips.toml supply --corner slow,slow_lowr,fast --at temp=-40,125 \
	    --at case=$(TRIANGLE) --samples 30 -j 8 --out build/trips

# The master bench ramps its own supply, so it takes no vdd at fast, 125 C.
# Rows held at one corner are judged at these corners too and miss, so every
# line runs on and the figures are read from the log.
crossings-run: netlist layout
	-$(SIM) master startup compliance top --corner slow --at temp=-40
	-$(SIM) startup compliance top --corner fast --at temp=125 --at vdd=1.6
	-$(SIM) master --corner fast --at temp=125
	-$(SIM) master startup compliance top --corner slow_lowr,fast_highr --at temp=-40,125
	-signoff sim signoff/pb_nmirror.toml nmirror --corner slow --at temp=-40
	-signoff sim signoff/pb_nmirror.toml nmirror --corner fast --at temp=125 --at vdd=1.6
	-signoff sim signoff/pb_pmirror.toml pmirror --corner slow --at temp=-40
	-signoff sim signoff/pb_pmirror.toml pmirror --corner fast --at temp=125 --at vdd=1.6

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------

# Each run has a folder of its own, because signoff sim empties its --out
# folder. The top bench runs without its mismatch row, whose 30 samples the
# wake-up curve does not use. A missed row still leaves its figures, so every
# run goes on, and curves.tcl fails on any table that a run did not write.
datasheet: netlist layout
	-$(SIM) master --corner tt --at temp=27 -j 2 --out $(SHEET)/master
	-$(SIM) compliance --corner tt --at temp=27 -j 2 --out $(SHEET)/compliance
	-$(SIM) top --corner tt --at temp=27 --samples 0 -j 2 --out $(SHEET)/top
	-$(SIM) mismatch --corner tt --samples 30 -j 2 --out $(SHEET)/mismatch
	-$(SIM) model --corner tt,slow,fast -j 2 --out $(SHEET)/model
	tclsh doc/curves.tcl $(SHEET) doc -model $(SHEET)/model

readme:
	tclsh doc/results.tcl README.md doc/datasheet.rst build/signoff/pintail_bias/spec/table.md \
	    $(MIRRORS:%=build/signoff/%/spec/table.md)

clean:
	rm -rf build spec
