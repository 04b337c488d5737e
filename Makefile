# Ebesync build: netlists from the schematics, the sequencer, benches

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/ebesync.toml
CORNER ?= tt

.PHONY: all netlists rtl test blocks bench crossings mismatch powerup clean

all: netlists rtl build/kick.inc build/seq_replay.inc

build/kick.inc: benches/kick.py
	@mkdir -p $(@D)
	python3 $< $@

# the sequencer's outputs for the array benches' three starts, from the RTL in Icarus
build/seq_replay.inc: benches/seq_replay.py benches/seq_replay.sv benches/sequence.inc rtl/seq.sv
	@mkdir -p $(@D)
	python3 $< $@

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

# block benches of the review's findings, one corner at a time: make blocks CORNER=slow
BLOCKS := vco_tune pd_duty pd_law pd_law_array mux_settle seq_drive stepcheck port_off settle gate_noise
blocks: all
	@for bench in $(BLOCKS); do signoff sim benches/blocks.toml $$bench --corner $(CORNER) --schematic || exit 1; done

# one array bench at one corner while designing: make bench BENCH=system CORNER=tt
# A bench that writes a table (system does) has it printed in full at the end.
BENCH ?= system
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --schematic --out build/bench/$(BENCH)
	@table=build/bench/$(BENCH)/spec/$(BENCH)/$(CORNER)/table.txt; if [ -f $$table ]; then echo; cat $$table; fi

# the shortest array benches and the coupling at the crossings of supply and temperature, two runs at a time (long)
crossings: all
	signoff sim benches/crossings.toml tune startup steer coupling --corner fast_low_hot,slow_cold_low,fast_hot_high \
	  --schematic -j 2 --out build/crossings/array
	signoff sim benches/crossings.toml lockrange --corner slow_hot_high --schematic -j 2 --out build/crossings/lockrange

# the uniform progression over 64 mismatch samples at tt, two runs at a time (long)
mismatch: all
	signoff sim $(CONFIG) uniform --corner tt --schematic --samples 64 -j 2 --out build/mismatch
	python3 -m ebesync.post mismatch build/mismatch/spec/values.csv

# the supply and ibias ramped up from zero ahead of the en edge, and with en tied to the supply, at slow (long)
powerup: all
	signoff sim benches/blocks.toml powerup --corner slow --schematic --out build/powerup

clean:
	rm -rf build

# the project's test command: unit tests, build, then sign-off on every configuration
test: all
	python3 -m pytest -q tests
	@mkdir -p build; status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt || status=1; \
	done; \
	echo "pending items:"; cat signoff/pending; exit $$status
