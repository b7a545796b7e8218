SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := qvco_core div2_cml div16_tspc refbuf pfd cp lpf bias vtcomp iqbuf
NETLISTS := $(patsubst %,build/netlists/%.spice,$(filter $(basename $(notdir $(wildcard xschem/*.sch))),$(CELLS)))
VA_MODELS := $(patsubst va/%.va,build/va/%.osdi,$(wildcard va/*.va))

.PHONY: all setup netlists va layout layout-plot hold-start pump-balance flow test check lock clean run qvco bench

all: netlists va layout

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

# the drawn core: the kit's resistor and MIM PCells from KLayout, then the Magic script that places and wires them
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/extracted/qvco_core.spice

build/layout/kit_cells.gds: layout/kit_cells.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=$@ -r $< > build/layout/kit_cells.log 2>&1 || { cat build/layout/kit_cells.log; exit 1; }

build/layout/qvco_core.gds: layout/qvco_core.tcl build/layout/kit_cells.gds
	@rm -f build/layout/*.mag build/layout/*.ext build/layout/qvco_core_wells.txt $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > qvco_core.log 2>&1 < /dev/null || { cat qvco_core.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/qvco_core.log)"; exit 1; }

# the committed picture of the layout
layout-plot: build/layout/qvco_core.gds
	klayout -zz -rd gds=$< -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd out=doc/plots/qvco_core_layout.png -r layout/plot_layout.py

# capacitance-only extraction, fingers merged into the schematic's devices, with the junctions of the
# isolated p-wells that the layout script lists
build/extracted/qvco_core.spice: layout/extract.tcl layout/merge_fingers.py layout/well_junctions.py build/layout/qvco_core.gds build/netlists/qvco_core.spice
	@rm -f build/layout/qvco_core_flat.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1 < /dev/null || { cat extract.log; exit 1; }
	@test -s build/layout/qvco_core_flat.spice || { echo "magic wrote no extraction (see build/layout/extract.log)"; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/qvco_core_flat.spice build/netlists/qvco_core.spice build/layout/qvco_core_merged.spice
	$(PYTHON) layout/well_junctions.py build/layout/qvco_core_wells.txt build/layout/qvco_core_merged.spice $@

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

test: setup all
	$(PYTHON) -m pytest -q tests

# pytest, then every sign-off configuration side by side, each with its own log; only SIGNOFF PASS on the
# last line is signed off. Sign-off shares its cores among the planted faults, so at least nine keep the
# three corners of each fault's bench side by side (eight gave the model bench's fault two, and its third
# corner ran alone at the end of the run).
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 9 ? 9 : n )))
# Benches and planted faults share their identical ngspice runs through one run cache (bohquadsampler/runcache.py),
# emptied here, so that a check keeps only the runs of its own sources.
RUN_CACHE := $(CURDIR)/build/run-cache
check: test
	@rm -rf $(RUN_CACHE); mkdir -p build/check $(RUN_CACHE); runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  BOHQ_RUN_CACHE=$(RUN_CACHE) signoff run -j $(SIGNOFF_JOBS) $$config > build/check/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	status=0; for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "== signoff run signoff/$${run#*:}.toml"; cat build/check/$${run#*:}.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# start points of the hold search at each corner (benches/hold_start.csv), renewed after a change to the tank
hold-start: setup all
	$(PYTHON) benches/hold_start.py

# the pump's balance at each corner (benches/pump_balance.csv) from the pump bench without mismatch samples; the
# bench prints its figures before it compares them with the table, so a stale table still gives the new one
BALANCE_RUN := build/signoff-dev/pump-balance
pump-balance: setup all
	-signoff sim signoff/bohquadsampler.toml pump --corner tt,slow,fast --samples 0 -j 3 --out $(BALANCE_RUN)
	$(PYTHON) benches/pump_balance.py $(BALANCE_RUN)/spec/pump/tt $(BALANCE_RUN)/spec/pump/slow \
	  $(BALANCE_RUN)/spec/pump/fast --source "make pump-balance (signoff sim, extracted layout of the core)"

# the stock OpenROAD flow of pll_ctrl, timed at the slow and fast Liberty corners
flow: setup
	$(PYTHON) benches/flow.py

# the lock bench of the sign-off configuration at tt (extracted core), then its plot from the run's lock.raw;
# the plot is still drawn when a row is not met, and the status is the run's
LOCK_RUN := build/signoff-dev/lock-tt
lock: setup all
	@status=0; signoff sim signoff/bohquadsampler.toml lock --corner tt --samples 0 --out $(LOCK_RUN) || status=$$?; \
	if [ -f $(LOCK_RUN)/spec/lock/tt/lock.raw ]; then \
	  $(PYTHON) benches/plot_lock.py $(LOCK_RUN)/spec/lock/tt \
	    --title "pll_analog.spice, tt, extracted layout, make lock (signoff sim)" || status=1; \
	else echo "no $(LOCK_RUN)/spec/lock/tt/lock.raw, so no plot"; status=1; fi; \
	exit $$status

clean:
	rm -rf build

# the range bench of the sign-off configuration at one corner (extracted core): make qvco CORNER=slow
CORNER ?= tt
qvco: setup all
	signoff sim signoff/bohquadsampler.toml qvco --corner $(CORNER) --samples 0 --out build/signoff-dev/qvco-$(CORNER)

# one bench of the configuration at one corner: make bench BENCH=model CORNER=slow
bench: setup all
	signoff sim signoff/bohquadsampler.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/signoff-dev/$(BENCH)-$(CORNER)

# one block deck by hand at tt, in its own run folder: make run DECK=benches/cp.sp
run:
	@mkdir -p build/runs/$(basename $(notdir $(DECK)))
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/runs/$(basename $(notdir $(DECK)))/
	cd build/runs/$(basename $(notdir $(DECK))) && ngspice -b $(CURDIR)/$(DECK) 2>&1 | tee run.log
