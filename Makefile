# Orpwell receive mixer: build and check.
#   make netlists   xschem schematics -> build/netlist/*.spice
#   make chain      the main job: the whole macro at the typical corner, results table
#   make layout     Magic Tcl scripts -> build/layout/*.gds (ifamp, idac)
#   make centroid   the drawn cells' matched groups, centroids held together
#   make pngs       doc/layout_*.png from the drawn cells
#   make test       the project's own tests, the centroid check, then sign-off
SHELL := /bin/bash
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := lobuf rfcore cmfb bias ifamp idac iftest
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ifamp idac
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists layout centroid pngs chain trim-compare test unit signoff clean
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

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.magic.log 2>&1 \
	  || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "no layout of $* in $@"; tail -20 build/layout/$*.magic.log; exit 1; }

centroid: layout
	$(PYTHON) layout/centroid.py build/layout/ifamp.gds ifamp
	$(PYTHON) layout/centroid.py build/layout/idac.gds idac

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

# One sign-off run for each configuration in signoff/.
signoff: netlists layout
	signoff run signoff/ifamp.toml
	signoff run signoff/idac.toml
	signoff run signoff/orpwell.toml

test: netlists layout unit centroid signoff

clean:
	rm -rf build
