# skybiasgen

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# Run KLayout in a temporary folder of its own
# The kit's PCell library writes its preprocessed modules under fixed names in TMPDIR, so
# two builds at once (the planted faults') can delete each other's files.
klayout = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -zz $(1); status=$$?; rm -rf $$tmp; exit $$status

.PHONY: all wakeup netlists gds extract figures plots test crossings crossings-hv rf-spread clean

# Run the wake-up testbench at the typical corner
all: wakeup

wakeup: netlists gds
	$(SIGNOFF) sim signoff/skybiasgen.toml wakeup --corner tt

# Write the regular core array from its generator
netlists: circuits/sbg_core.spice

circuits/sbg_core.spice: scripts/gen_core.tcl scripts/sbg_core.units
	tclsh scripts/gen_core.tcl $@

# Draw every block that has a script, the core from the same unit counts as its netlist
BLOCKS := $(patsubst scripts/draw_%.py,%,$(wildcard scripts/draw_*.py)) mirror_hv
gds: $(BLOCKS:%=build/gds/sbg_%.gds)

build/gds/sbg_core.gds: scripts/draw_core.py scripts/sbg_core.units
	$(call klayout,-rd out=$@ -r scripts/draw_core.py)

build/gds/sbg_%.gds: scripts/draw_%.py scripts/sbg_draw.py
	$(call klayout,-rd out=$@ -r $<)

# The variant's mirror comes from the 1.2 V block's script, with its own table
build/gds/sbg_mirror_hv.gds: scripts/draw_mirror.py scripts/sbg_draw.py
	$(call klayout,-rd cell=sbg_mirror_hv -rd out=$@ -r $<)

# These scripts check their rows against the schematics
build/gds/sbg_startup.gds: circuits/sbg_startup.spice
build/gds/sbg_outbank.gds: circuits/sbg_outbank.spice
build/gds/sbg_outbank_hv.gds: circuits/sbg_outbank_hv.spice
build/gds/sbg_ota_hv.gds: circuits/sbg_ota_hv.spice
build/gds/sbg_startup_hv.gds: circuits/sbg_startup_hv.spice circuits/sbg_mirror_hv.spice

# Render every drawn block for the docs
figures: $(BLOCKS:%=doc/sbg_%.png)

doc/sbg_%.png: build/gds/sbg_%.gds scripts/render_block.py
	$(call klayout,-rd gds=$< -rd png=$@ -r scripts/render_block.py)

# Plot the datasheet's curves of both blocks from their last sign-off runs, installing gnuplot where it is missing
plots:
	command -v gnuplot >/dev/null || { apt-get install -y -q gnuplot-nox || { apt-get update -q && apt-get install -y -q gnuplot-nox; }; }
	tclsh scripts/plot_datasheet.tcl skybiasgen
	tclsh scripts/plot_datasheet.tcl skybiasgen_hv

# Write the extracted netlists that the crossing runs simulate
extract: gds
	$(SIGNOFF) extract signoff/sbg_core.toml sbg_core
	$(SIGNOFF) extract signoff/sbg_blocks.toml $(patsubst %,sbg_%,$(filter-out core %_hv,$(BLOCKS)))
	$(SIGNOFF) extract signoff/sbg_blocks_hv.toml $(patsubst %,sbg_%,$(filter %_hv,$(BLOCKS)))

# Rebuild, sign off every configuration, then list what is still open
test:
	mkdir -p build/gds
	tclsh scripts/gen_core.tcl circuits/sbg_core.spice
	$(MAKE) -B gds
	@status=0; summary=build/test-summary.txt; : > $$summary; \
	echo "== tests of the project's measurements"; \
	tclsh tests/measure_test.tcl > build/measure-test.log 2>&1; code=$$?; \
	cat build/measure-test.log; \
	echo "measurement tests: $$(tail -n 1 build/measure-test.log) (exit $$code)" >> $$summary; \
	[ $$code -eq 0 ] || status=1; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config > build/signoff-run.log 2>&1; code=$$?; \
	  cat build/signoff-run.log; \
	  last=$$(tail -n 1 build/signoff-run.log); \
	  echo "$$config: $$last (exit $$code)" >> $$summary; \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "== $$config did not end in PASS or OPEN (exit $$code)"; status=1 ;; \
	  esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== summary"; cat $$summary; \
	exit $$status

clean:
	rm -rf build

# Crossings that the locked corners leave out, run outside CI on the extracted core
# and recorded in doc/crossings.rst. Every run goes ahead, and a failed one fails the target at the end.
CROSS := tclsh scripts/crossing.tcl

# Runs at once; each has its own folder and one ngspice thread
CROSS_JOBS ?= 6

# Run the argument lines on stdin as crossings of block $(1), with the options $(2),
# CROSS_JOBS at once, and note a failure in the folder $(3)
run_all = xargs -P $(CROSS_JOBS) -L 1 sh -c '$(CROSS) -block $(1) $(2) "$$@" || touch build/crossings/$(3)/failed' crossing

# Write the pairings that both blocks take, over the supply $(1) to $(2)
pairings = for bench in wakeup startup supply_step; do \
	  echo "ff_cold $$bench ff wcs 0 $(2) $(2)"; \
	  echo "ss_hot $$bench ss bcs 85 $(1) $(1)"; \
	  echo "ff_hot_low $$bench ff bcs 85 $(1) $(1)"; \
	done; \
	echo "ff_cold loop ff wcs 0 $(2) $(2)"; \
	echo "ss_hot loop ss bcs 85 $(1) $(1)";

# Write 30 mismatch seeds of the wake-up at ss MOS, 0 C and the supply $(1)
seeds = for seed in $$(seq 1 30); do echo "ss_cold_mismatch wakeup ss wcs 0 $(1) $(1) $$seed"; done;

# Start a block's record, and end it with the verdict
fresh = rm -rf build/crossings/$(1) && mkdir -p build/crossings/$(1)
record = 2>&1 | tee build/crossings/$(1)/summary.txt | grep -v ': running in'
verdict = if [ -e build/crossings/$(1)/failed ]; then echo "== some crossing runs failed, see build/crossings/$(1)/summary.txt"; exit 1; fi

crossings: extract
	$(call fresh,skybiasgen)
	{ \
	$(call pairings,1.08,1.32) \
	echo "pd_low_ctl pdcur ff bcs 85 1.32 1.08"; \
	echo "load_035 wakeup tt typ 27 1.2 1.2 - 4u 1u"; \
	echo "load_075 wakeup tt typ 27 1.2 1.2 - 0.8u 4u"; \
	$(call seeds,1.08) \
	} | $(call run_all,skybiasgen,,skybiasgen) $(call record,skybiasgen)
	@$(call verdict,skybiasgen)

# The same crossings of the 3.3 V block, over its 2.97 to 3.63 V supply with PD from
# logic of the same domain, and its load diode at 0.76 V and at 1.29 V
crossings-hv: extract
	$(call fresh,skybiasgen_hv)
	{ \
	$(call pairings,2.97,3.63) \
	echo "load_08 wakeup tt typ 27 3.3 3.3 - 8u 1u"; \
	echo "load_13 wakeup tt typ 27 3.3 3.3 - 1u 2.4u"; \
	$(call seeds,2.97) \
	} | $(call run_all,skybiasgen_hv,,skybiasgen_hv) $(call record,skybiasgen_hv)
	@$(call verdict,skybiasgen_hv)

# Wake both blocks at the three locked corners with the output filter's Rf 15 % short and
# 15 % long, recorded in doc/crossings.rst beside the crossings
spread = for scale in 0.85 1.15; do \
	  echo "$$scale tt_rf wakeup tt typ 27 $(1) $(1)"; \
	  echo "$$scale ss_cold_rf wakeup ss wcs 0 $(2) $(2)"; \
	  echo "$$scale ff_hot_rf wakeup ff bcs 85 $(3) $(3)"; \
	done

rf-spread: extract
	rm -rf build/crossings/rf_spread && mkdir -p build/crossings/rf_spread
	{ \
	$(call spread,1.2,1.08,1.32) | $(call run_all,skybiasgen,-rf,rf_spread); \
	$(call spread,3.3,2.97,3.63) | $(call run_all,skybiasgen_hv,-rf,rf_spread); \
	} 2>&1 | tee build/crossings/rf_spread/summary.txt | grep -v ': running in'
	@if [ -e build/crossings/rf_spread/failed ]; then echo "== some runs failed, see build/crossings/rf_spread/summary.txt"; exit 1; fi
