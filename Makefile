SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := qvco_core div2_cml div16_tspc refbuf pfd cp lpf bias vtcomp iqbuf
NETLISTS := $(patsubst %,build/netlists/%.spice,$(filter $(basename $(notdir $(wildcard xschem/*.sch))),$(CELLS)))
VA_MODELS := $(patsubst va/%.va,build/va/%.osdi,$(wildcard va/*.va))

.PHONY: all netlists va test lock signoff clean run

all: netlists va

netlists: $(NETLISTS)

# xschem has exited non-zero after writing a good netlist, so the .subckt line is the test
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	@rm -f $@
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists $< > build/netlists/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/netlists/$*.log)"; rm -f $@; exit 1; }

va: $(VA_MODELS)

build/va/%.osdi: va/%.va
	@mkdir -p build/va
	openvaf $< -o $@

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# one deck by hand at tt, in its own run folder: make run DECK=benches/qvco.sp
run:
	@mkdir -p build/runs/$(basename $(notdir $(DECK)))
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/runs/$(basename $(notdir $(DECK)))/
	cd build/runs/$(basename $(notdir $(DECK))) && ngspice -b $(CURDIR)/$(DECK) 2>&1 | tee run.log
