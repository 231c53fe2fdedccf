# vinpowertrip

CELLS := bias buffer squarer_pair subtractor comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/vinpowertrip.toml
CORE_CONFIG := signoff/vinpowertrip_core.toml
SIGNOFF_SIM := signoff sim $(CONFIG)

export PDK := ihp-sg13g2
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all netlist typ corners corner_runs test tcltest signoff budget schematics clean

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

# Every bench at the lock corners, each run in build/corners/BENCH-CORNER-CODE
# with one thread. Narrow it with CORNERS=slow_cold and JOBS=2.
CORNERS := typ slow_cold fast_hot fast_hot_low
JOBS ?= $(shell nproc)
CORNER_RUNS := $(foreach corner,$(CORNERS),\
  $(foreach code,0 1 2 3,sweep-$(corner)-$(code)) trip-$(corner)-3 trip-$(corner)-0 \
  $(foreach bench,delay supply bandwidth loop powerup,$(bench)-$(corner)-3) \
  $(foreach bench,margin overload,$(bench)-$(corner)-0 $(bench)-$(corner)-3))

corners: netlist
	rm -rf build/corners
	$(MAKE) --no-print-directory -j $(JOBS) corner_runs
	status=0; tclsh tools/corners_table.tcl build/corners > build/corners/table.md || status=$$?; \
	  cat build/corners/table.md; exit $$status

corner_runs: $(CORNER_RUNS:%=build/corners/%.txt)

# A missed row exits non-zero and is still a result; a run that gave no
# value at all fails the table instead.
build/corners/%.txt:
	@mkdir -p build/corners
	run=$*; set -- $${run//-/ }; \
	  $(SIGNOFF_SIM) $$1 --corner $$2 --at code=$$3 --samples $$([ $$1 = trip ] && echo 30 || echo 0) \
	  -j 1 --out build/corners/$* > $@ 2>&1 || true

tcltest:
	tclsh tests/measure.test
	tclsh tests/budget.test
	tclsh tests/benches.test
	tclsh tests/margin.test
	tclsh tests/corners.test
	tclsh tests/kit_rules.test

budget: netlist
	$(SIGNOFF_SIM) budget_op --corner slow_cold --at code=3
	tclsh tools/budget.tcl build/netlist doc/budget_gm_slow_cold.txt

# schematics are typed out from the draft netlists; run after editing a draft
schematics:
	python3 cells/draft/type_schematics.py
	python3 cells/draft/type_squarer_pair.py

# the open items first, then the whole sign-off; only SIGNOFF PASS is signed off
test: netlist tcltest
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG) | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '
	signoff run $(CORE_CONFIG) | tee build/signoff_core.txt
	@tail -n 1 build/signoff_core.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '

signoff: netlist
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

clean:
	rm -rf build
