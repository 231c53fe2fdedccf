# vinpowertrip

CELLS := bias buffer squarer_pair subtractor comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/vinpowertrip.toml
CORE_CONFIG := signoff/vinpowertrip_core.toml
CELL_CONFIGS := $(CORE_CONFIG) signoff/vinpowertrip_bias.toml signoff/vinpowertrip_buffer.toml signoff/vinpowertrip_comparator.toml
DRAWN := squarer_pair subtractor bias buffer comparator
LAYOUTS := $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
SIGNOFF_SIM := signoff sim $(CONFIG)

export PDK := ihp-sg13g2
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all netlist layout core pictures typ corners corner_runs model model_runs thd_curve thd_curve_runs test tcltest signoff budget attribution plotter datasheet clean

all: netlist layout

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set netlist_dir $(CURDIR)/build/netlist; set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# drawn core: one Magic script a cell, then EXTBlock over the resistors that Magic leaves out
layout: $(LAYOUTS)

# each run starts in an empty folder, because Magic loads a cell left there before
build/layout/%.gds: layout/rows.tcl tools/extblock.py tools/lef.py
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(notdir $(basename $@)).tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	$(PYTHON_EXE) tools/extblock.py $@
	$(PYTHON_EXE) tools/lef.py $@ $(basename $@).lef

build/layout/squarer_pair/squarer_pair.gds: layout/squarer_pair.tcl
build/layout/subtractor/subtractor.gds: layout/subtractor.tcl
build/layout/comparator/comparator.gds: layout/comparator.tcl
build/layout/bias/bias.gds: layout/bias.tcl
build/layout/buffer/buffer.gds: layout/buffer.tcl

# the core alone: our own kit-rule check, then DRC, LVS, extraction and the core bench
core: netlist layout
	$(PYTHON_EXE) tools/kit_rules.py $(LAYOUTS)
	status=0; for config in $(CELL_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# committed pictures of the drawn cells and of all five at one scale
pictures: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) tools/layout_png.py build/layout/$$cell/$$cell.gds doc/layout_$$cell.png; done
	$(PYTHON_EXE) tools/floorplan_png.py doc/layout_floorplan.png $(LAYOUTS)

# whole block at typical: the sweep at every code, then the trip
typ: netlist layout
	@mkdir -p build/typ
	for code in 0 1 2 3; do \
	  $(SIGNOFF_SIM) sweep --corner typ --at code=$$code | tee build/typ/sweep_code$$code.txt || exit 1; \
	done
	$(SIGNOFF_SIM) trip --corner typ --at code=3 | tee build/typ/trip_code3.txt

# Every bench at the lock corners, each run in build/corners/BENCH-CORNER-CODE
# with one thread. Narrow it with CORNERS=slow_cold and JOBS=2.
CORNERS := typ slow_cold fast_hot fast_hot_low slow_cold_fast_cap
JOBS ?= $(shell nproc)
CORNER_RUNS := $(foreach corner,$(CORNERS),\
  $(foreach code,0 1 2 3,sweep-$(corner)-$(code)) trip-$(corner)-3 trip-$(corner)-0 \
  $(foreach bench,delay supply bandwidth loop powerup reference,$(bench)-$(corner)-3) \
  $(foreach bench,margin overload,$(bench)-$(corner)-0 $(bench)-$(corner)-3))

corners: netlist layout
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

# Model fit at every lock corner, code 3, one run folder a corner with one
# thread, then the parameter table, each corner's model card for chip
# simulations, the compiled model, and the table and plot of the model's
# trip against iref in doc/. A run takes about 90 s of CPU with the core
# extracted, so the whole target takes about 2 min on 8 cores and about
# 4 min on 2. A missed row exits 1 and is still a result; a run that wrote
# no parameters fails the table.
MODEL_CORNERS := typ slow_cold fast_hot fast_hot_low slow_cold_fast_cap

model: netlist layout plotter
	rm -rf build/model
	$(MAKE) --no-print-directory -j $(JOBS) model_runs
	tclsh tools/model_table.tcl build/model $(MODEL_CORNERS) > build/model/parameters.md
	for corner in $(MODEL_CORNERS); do \
	  cp build/model/$$corner/spec/model/$${corner}_code_3.0/model_card.spice build/model/vinpowertrip_$$corner.spice || exit 1; \
	done
	openvaf model/vinpowertrip.va -o build/model/vinpowertrip.osdi
	tclsh tools/curves.tcl iref build/model doc $(MODEL_CORNERS)
	cat build/model/parameters.md

model_runs: $(MODEL_CORNERS:%=build/model/%.txt)

build/model/%.txt:
	@mkdir -p build/model
	status=0; $(SIGNOFF_SIM) model --corner $* --at code=3 --samples 0 -j 1 --out build/model/$* > $@ 2>&1 || status=$$?; \
	  test $$status -le 1 || { cat $@; exit $$status; }

# THD of pmon on transistors against the frequency of a full-scale Ix at
# typ, one run folder a frequency with one thread, two at a time, then its
# table and plot in doc/. Each run is four periods at 2000 steps a period,
# about 30 s of CPU with the core extracted. Only 100 kHz has a row, so the
# other frequencies may exit 1.
THD_FREQUENCIES := 10e3 30e3 100e3 300e3 1e6 2e6

thd_curve: netlist layout plotter
	rm -rf build/thd_curve
	$(MAKE) --no-print-directory -j 2 thd_curve_runs
	tclsh tools/curves.tcl thd build/thd_curve doc $(THD_FREQUENCIES)
	cat doc/thd_curve.rst

thd_curve_runs: $(THD_FREQUENCIES:%=build/thd_curve/%.txt)

build/thd_curve/%.txt:
	@mkdir -p build/thd_curve
	status=0; $(SIGNOFF_SIM) thd --corner typ --at code=3 --at freq=$* --samples 0 -j 1 --out build/thd_curve/$* > $@ 2>&1 || status=$$?; \
	  test $$status -le 1 || { cat $@; exit $$status; }

DATASHEET_SUITES := read description results dynamics margin distortion budget code_change overload reference model plots layout write

tcltest:
	tclsh tests/measure.test
	tclsh tests/budget.test
	tclsh tests/attribution.test
	tclsh tests/benches.test
	tclsh tests/reference.test
	tclsh tests/margin.test
	tclsh tests/corners.test
	tclsh tests/kit_rules.test
	tclsh tests/lef.test
	tclsh tests/model.test
	tclsh tests/model_table.test
	tclsh tests/curves.test
	tclsh tests/cell_benches.test
	tclsh tests/buffer.test
	for suite in $(DATASHEET_SUITES); do tclsh tests/datasheet_$$suite.test || exit 1; done

# operating points of the budget at typ and slow_cold, kept in doc/, then the budget itself
budget: netlist
	for corner in typ slow_cold; do \
	  $(SIGNOFF_SIM) budget_op --corner $$corner --at code=3 --samples 0 --schematic --out build/budget/$$corner > /dev/null || exit 1; \
	  tclsh tools/budget.tcl extract build/budget/$$corner/spec/budget_op/$${corner}_code_3.0/run.log \
	    doc/budget_op_$$corner.txt "budget_op at $$corner, code 3, trip point; made by make budget" || exit 1; \
	  echo "$$corner:"; \
	  tclsh tools/budget.tcl build/netlist doc/budget_op_$$corner.txt || exit 1; \
	done

# trip sigma at typ, code 3, 30 samples, with mismatch on one cell at a time
# (and on all), beside the budget's line for each cell; about 15 min on two
# cores, ATTRIBUTION_JOBS at once. signoff sim exits 1 for a missed row (the stretch trip_sigma row),
# so only a higher code stops the loop; the report fails on a missing run.
ATTRIBUTION_JOBS ?= 2

attribution: netlist
	@mkdir -p build/attribution
	$(SIGNOFF_SIM) budget_op --corner typ --at code=3 --samples 0 --schematic --out build/attribution/op > /dev/null
	tclsh tools/budget.tcl extract build/attribution/op/spec/budget_op/typ_code_3.0/run.log \
	  build/attribution/op_typ.txt "budget_op at typ, code 3, trip point"
	for cell in all $(CELLS); do \
	  tclsh benches/attribution.tcl prepare $$cell build/netlist build/attribution/$$cell || exit 1; \
	  status=0; \
	  signoff sim build/attribution/$$cell/vinpowertrip.toml trip --corner typ --at code=3 --samples 30 \
	    --out build/attribution/$$cell/run -j $(ATTRIBUTION_JOBS) > build/attribution/$$cell/sim.txt || status=$$?; \
	  test $$status -le 1 || { cat build/attribution/$$cell/sim.txt; exit $$status; }; \
	done
	tclsh benches/attribution.tcl report build/attribution build/netlist build/attribution/op_typ.txt \
	  | tee build/attribution/report.txt

# the open items first, then the whole sign-off; only SIGNOFF PASS is signed off.
# Every configuration runs even when an earlier one fails; the last line of each
# report decides, so a crash or a missing verdict fails as well
test: netlist layout tcltest
	$(PYTHON_EXE) tools/kit_rules.py $(LAYOUTS)
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	status=0; for config in $(CONFIG) $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config || true; } | tee build/$$name.txt; \
	  tail -n 1 build/$$name.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "$$name is not signed off"; status=1; }; \
	done; exit $$status

signoff: netlist layout
	status=0; for config in $(CONFIG) $(CELL_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# gnuplot from Debian's packages, for the datasheet's plots
plotter:
	command -v gnuplot > /dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox > /dev/null; } \
	  || { echo "could not install gnuplot-nox"; exit 1; }
	gnuplot -e 'set terminal pngcairo' || { echo "gnuplot has no pngcairo terminal"; exit 1; }

# doc/datasheet.rst and its plots from the last sign-off (make signoff first),
# with the THD curve and the trip against iref that make thd_curve and make
# model left in doc/. The code_change bench has no row, so the sign-off skips
# it and we run it here on the same netlists, which the generator checks.
LOCK_CORNERS := typ slow_cold fast_hot fast_hot_low slow_cold_fast_cap
comma := ,
space := $(subst ,, )

datasheet: plotter
	for design in vinpowertrip $(notdir $(basename $(CELL_CONFIGS))); do \
	  test -f build/signoff/$$design/report.json || { echo "no report in build/signoff/$$design: run make signoff first"; exit 1; }; \
	done
	rm -rf build/datasheet && mkdir -p build/datasheet
	$(SIGNOFF_SIM) code_change --corner $(subst $(space),$(comma),$(LOCK_CORNERS)) --at code=3 --samples 0 -j 2 \
	  --out build/datasheet/code_change > build/datasheet/code_change.txt \
	  || { cat build/datasheet/code_change.txt; exit 1; }
	tclsh tools/plots.tcl build/signoff/vinpowertrip/spec build/datasheet/plots doc $(LOCK_CORNERS)
	tclsh tools/datasheet.tcl build/signoff/vinpowertrip build/datasheet/code_change doc doc/datasheet.rst \
	  $(addprefix build/signoff/,$(notdir $(basename $(CELL_CONFIGS))))

clean:
	rm -rf build
