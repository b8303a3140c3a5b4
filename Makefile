# Orpwell receive mixer: build and check.
#   make netlists   xschem schematics -> build/netlist/*.spice
#   make chain      the main job: the whole macro at the typical corner, results table
#   make test       the project's own tests (measurement code), then sign-off
SHELL := /bin/bash
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := lobuf rfcore cmfb bias ifamp idac
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlists chain test unit signoff clean
all: netlists

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem, or some runs exit 1 with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@test -s $@ && grep -q '^\*\*\.subckt $* ' $@ || { echo "no netlist of $* in $@"; rm -f $@; exit 1; }

chain: netlists
	signoff sim signoff/orpwell.toml chain --corner tt
	@echo; cat build/signoff/orpwell.sim.chain/spec/table.md

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/orpwell.toml

test: netlists unit signoff

clean:
	rm -rf build
