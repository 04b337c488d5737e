# Ebesync build: netlists from the schematics, the sequencer, benches

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/ebesync.toml
CORNER ?= tt

.PHONY: all netlists rtl test signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem runs started together can exit with no netlist unless each has its own undo store
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

rtl: $(if $(wildcard rtl/seq.sv),build/seq.vvp)

build/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build

# the project's test command: unit tests, build, then sign-off on every configuration
test: all
	python3 -m pytest -q tests
	@mkdir -p build; status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt || status=1; \
	done; \
	echo "pending items:"; cat signoff/pending; exit $$status
