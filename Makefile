# ============================================================================
# Makefile    Pintail-Bias netlists, benches, tests and sign-off
# ============================================================================

CELLS    := pb_core pb_startup pb_nmirror pb_pmirror pb_clamp pb_ready
CONFIG   := signoff/pintail_bias.toml
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIM      := signoff sim $(CONFIG)
BENCHES  := top master compliance startup loop

.PHONY: all netlist test measure signoff typical slow fast crossings mc temp \
        sweep readme clean

all: netlist typical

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
# Tests and sign-off
# ----------------------------------------------------------------------------

test: measure signoff

measure: netlist
	tclsh tests/run.tcl

signoff: netlist
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Corner sets
# ----------------------------------------------------------------------------

typical: netlist
	$(SIM) top --corner tt --at temp=27

slow: netlist
	$(SIM) $(BENCHES) --corner slow --samples 0

fast: netlist
	$(SIM) $(BENCHES) --corner fast --samples 0

crossings: netlist
	$(SIM) $(BENCHES) --corner slow_lowr,fast_highr --samples 0

mc: netlist
	$(SIM) mismatch --corner tt,slow --samples 30

temp: netlist
	$(SIM) top master --corner tt --samples 0

# ----------------------------------------------------------------------------
# Outside the sign-off
# ----------------------------------------------------------------------------

sweep: netlist
	$(SIM) master --corner slow,fast,slow_lowr,fast_highr

readme:
	tclsh doc/results.tcl build/signoff/pintail_bias/spec/table.md README.md

clean:
	rm -rf build spec
