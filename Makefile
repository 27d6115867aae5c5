# skybiasgen

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all wakeup netlists gds extract figures plots test crossings crossings-hv clean

# Run the wake-up testbench at the typical corner
all: wakeup

wakeup: netlists gds
	$(SIGNOFF) sim signoff/skybiasgen.toml wakeup --corner tt

# Write the regular core array from its generator
netlists: circuits/sbg_core.spice

circuits/sbg_core.spice: scripts/gen_core.tcl scripts/sbg_core.units
	tclsh scripts/gen_core.tcl $@

# Draw the core from the same unit counts
gds: build/gds/sbg_core.gds

build/gds/sbg_core.gds: scripts/draw_core.py scripts/sbg_core.units
	$(KLAYOUT) -zz -rd out=$@ -r scripts/draw_core.py

# Render the drawn core for the docs
figures: doc/sbg_core.png

doc/sbg_core.png: build/gds/sbg_core.gds scripts/render_core.py
	$(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r scripts/render_core.py

# Plot the datasheet's curves of both blocks from their last sign-off runs, installing gnuplot where it is missing
plots:
	command -v gnuplot >/dev/null || { apt-get install -y -q gnuplot-nox || { apt-get update -q && apt-get install -y -q gnuplot-nox; }; }
	tclsh scripts/plot_datasheet.tcl skybiasgen
	tclsh scripts/plot_datasheet.tcl skybiasgen_hv

# Write the extracted core netlist that the crossing runs simulate
extract: gds
	$(SIGNOFF) extract signoff/sbg_core.toml sbg_core

# Rebuild, sign off every configuration, then list what is still open
test:
	mkdir -p build/gds
	tclsh scripts/gen_core.tcl circuits/sbg_core.spice
	$(KLAYOUT) -zz -rd out=build/gds/sbg_core.gds -r scripts/draw_core.py
	@status=0; \
	echo "== tests of the project's measurements"; \
	tclsh tests/measure_test.tcl || status=1; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config > build/signoff-run.log 2>&1; code=$$?; \
	  cat build/signoff-run.log; \
	  last=$$(tail -n 1 build/signoff-run.log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "== $$config did not end in PASS or OPEN (exit $$code)"; status=1 ;; \
	  esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Crossings that the locked corners leave out, run outside CI on the extracted core
# and recorded in doc/crossings.rst. Every run goes ahead, and a failed one fails the target at the end.
CROSS := tclsh scripts/crossing.tcl
crossings: extract
	rm -rf build/crossings/skybiasgen
	mkdir -p build/crossings/skybiasgen
	{ \
	for bench in wakeup startup; do \
	  $(CROSS) ff_cold $$bench ff wcs 0 1.32 1.32 || touch build/crossings/skybiasgen/failed; \
	  $(CROSS) ss_hot $$bench ss bcs 85 1.08 1.08 || touch build/crossings/skybiasgen/failed; \
	  $(CROSS) ff_hot_low $$bench ff bcs 85 1.08 1.08 || touch build/crossings/skybiasgen/failed; \
	done; \
	$(CROSS) ff_cold loop ff wcs 0 1.32 1.32 || touch build/crossings/skybiasgen/failed; \
	$(CROSS) ss_hot loop ss bcs 85 1.08 1.08 || touch build/crossings/skybiasgen/failed; \
	$(CROSS) pd_low_ctl pdcur ff bcs 85 1.32 1.08 || touch build/crossings/skybiasgen/failed; \
	$(CROSS) load_035 wakeup tt typ 27 1.2 1.2 - 4u 1u || touch build/crossings/skybiasgen/failed; \
	$(CROSS) load_075 wakeup tt typ 27 1.2 1.2 - 0.8u 4u || touch build/crossings/skybiasgen/failed; \
	for seed in $$(seq 1 30); do \
	  $(CROSS) ss_cold_mismatch wakeup ss wcs 0 1.08 1.08 $$seed || touch build/crossings/skybiasgen/failed; \
	done; \
	} 2>&1 | tee build/crossings/skybiasgen/summary.txt | grep -v ': running in'
	@if [ -e build/crossings/skybiasgen/failed ]; then echo "== some crossing runs failed, see build/crossings/skybiasgen/summary.txt"; exit 1; fi

# The same crossings of the 3.3 V block on the extracted core, over its 2.97 to 3.63 V supply
# with PD from logic of the same domain
CROSS_HV := tclsh scripts/crossing.tcl -block skybiasgen_hv
crossings-hv: extract
	rm -rf build/crossings/skybiasgen_hv
	mkdir -p build/crossings/skybiasgen_hv
	{ \
	for bench in wakeup startup; do \
	  $(CROSS_HV) ff_cold $$bench ff wcs 0 3.63 3.63 || touch build/crossings/skybiasgen_hv/failed; \
	  $(CROSS_HV) ss_hot $$bench ss bcs 85 2.97 2.97 || touch build/crossings/skybiasgen_hv/failed; \
	  $(CROSS_HV) ff_hot_low $$bench ff bcs 85 2.97 2.97 || touch build/crossings/skybiasgen_hv/failed; \
	done; \
	$(CROSS_HV) ff_cold loop ff wcs 0 3.63 3.63 || touch build/crossings/skybiasgen_hv/failed; \
	$(CROSS_HV) ss_hot loop ss bcs 85 2.97 2.97 || touch build/crossings/skybiasgen_hv/failed; \
	$(CROSS_HV) load_08 wakeup tt typ 27 3.3 3.3 - 8u 1u || touch build/crossings/skybiasgen_hv/failed; \
	$(CROSS_HV) load_13 wakeup tt typ 27 3.3 3.3 - 1u 2.4u || touch build/crossings/skybiasgen_hv/failed; \
	for seed in $$(seq 1 30); do \
	  $(CROSS_HV) ss_cold_mismatch wakeup ss wcs 0 2.97 2.97 $$seed || touch build/crossings/skybiasgen_hv/failed; \
	done; \
	} 2>&1 | tee build/crossings/skybiasgen_hv/summary.txt | grep -v ': running in'
	@if [ -e build/crossings/skybiasgen_hv/failed ]; then echo "== some crossing runs failed, see build/crossings/skybiasgen_hv/summary.txt"; exit 1; fi
