# vinpowertrip

CELLS := bias buffer squarer_pair subtractor comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/vinpowertrip.toml
SIGNOFF_SIM := signoff sim $(CONFIG)

export PDK ?= ihp-sg13g2

.PHONY: all netlist typ sweep trip test tcltest signoff schematics clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set netlist_dir $(CURDIR)/build/netlist; set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# whole block at typical: the sweep at every code, then the trip
typ: netlist
	@mkdir -p build/typ
	for code in 0 1 2 3; do \
	  $(SIGNOFF_SIM) sweep --corner typ --at code=$$code | tee build/typ/sweep_code$$code.txt || exit 1; \
	done
	$(SIGNOFF_SIM) trip --corner typ --at code=3 | tee build/typ/trip_code3.txt

tcltest:
	tclsh tests/measure.test
	tclsh tests/budget.test

test: netlist tcltest signoff

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
