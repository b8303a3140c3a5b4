# ------------------------------------------------------------------
# Makefile  Orpwell build, tests and sign-off
# ------------------------------------------------------------------
SHELL := /bin/bash
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := lobuf rfcore cmfb bias ifamp idac iftest
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := rfcore lobuf ifamp idac cmfb bias iftest
# drawn cells with matched groups for the centroid check
MATCHED := rfcore ifamp idac cmfb bias
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists layout extracted schematic centroid pngs chain trim-compare test unit model-tb signoff datasheet clean
all: netlists layout

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem, or some runs exit 1 with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@test -s $@ && grep -q '^\*\*\.subckt $* ' $@ || { echo "no netlist of $* in $@"; rm -f $@; exit 1; }

# layout/CELL.tcl runs in build/layout and writes CELL.gds there.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.magic.log 2>&1 \
	  || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "no layout of $* in $@"; tail -20 build/layout/$*.magic.log; exit 1; }

# Magic's extraction of each drawn cell (signoff extract, with its LVS match), then the
# alike fingers merged into one instance each: the netlist that the sign-off simulates.
# The extraction reads a copy of the cell's configuration without its own netlist
# (extracted = ""), since signoff extract hands back that netlist when it is set.
extracted: netlists layout
	@mkdir -p build/extract
	@for cell in $(DRAWN); do \
	  sed 's|^extracted = .*|extracted = ""|' signoff/$$cell.toml > build/extract/$$cell.toml; \
	  signoff extract build/extract/$$cell.toml $$cell > build/extract/$$cell.log 2>&1 \
	    && grep -q 'extracted by Magic' build/extracted/$$cell.spice \
	    || { tail -20 build/extract/$$cell.log; echo "no Magic extraction of $$cell"; exit 1; }; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

centroid: layout
	@for cell in $(MATCHED); do $(PYTHON) layout/centroid.py build/layout/$$cell.gds $$cell || exit 1; done

pngs: layout
	$(PYTHON) doc/plot_layouts.py

chain: netlists
	signoff sim signoff/orpwell.toml chain --corner tt
	@echo; cat build/signoff/orpwell.sim.chain/spec/table.md

# Outside CI (about 50 min on 4 cores): IM3 against code through the test path with the
# LO stopped, beside the same with the LO running and an RF two-tone, at tt.
trim-compare: netlists
	signoff sim signoff/orpwell.toml trim --corner tt --samples 0 --out build/signoff/compare
	JOBS=4 $(PYTHON) benches/trim_compare.py build/signoff/compare/spec/trim/tt

unit:
	$(PYTHON) -m pytest -q tests

model-tb:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/orpwell_tb.vvp model/orpwell.sv model/orpwell_tb.sv
	vvp -n build/model/orpwell_tb.vvp | tee build/model/orpwell_tb.log
	test "$$(tail -n 1 build/model/orpwell_tb.log)" = "orpwell_tb: PASS"

# One sign-off run for each configuration in signoff/.
signoff: netlists layout extracted
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run signoff/orpwell.toml

# Outside CI: the whole macro's benches on the schematic at every corner, for the
# datasheet's comparison with the extracted sign-off (about 60 CPU-min). A missed row
# still leaves its figures, which the datasheet shows.
BENCHES := chain model trim psrr cmfb startup noise
schematic: netlists
	@for bench in $(BENCHES); do \
	  signoff sim signoff/orpwell.toml $$bench --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	    --schematic --out build/signoff/schematic_$$bench > build/signoff/schematic_$$bench.log 2>&1; \
	  test -s build/signoff/schematic_$$bench/spec/values.csv \
	    || { tail -5 build/signoff/schematic_$$bench.log; exit 1; }; \
	done

# Outside CI: the datasheet's tables and curves from the last sign-off runs.
datasheet:
	$(PYTHON) doc/datasheet.py

test: netlists layout extracted unit model-tb centroid signoff

clean:
	rm -rf build
