# ------------------------------------------------------------------------------
# Makefile    build, test and sign off chukar-null
# ------------------------------------------------------------------------------

BUILD   := build
CONFIG  := signoff/chukar.toml
COSIM   := $(BUILD)/cosim/chukar_cal_cosim.so
CALTOP  := $(BUILD)/cosim/calibrate_cosim.so
PROBE   := $(BUILD)/cosim/probe_cosim.so
RAMP    := $(BUILD)/cosim/ramp_cosim.so
RTL     := rtl/chukar_cal_cosim.sv rtl/chukar_cal.sv
ENGINES := bench/probe/bisection.sv bench/probe/probe.sv
CALRTL  := bench/probe/calibrate_top.sv rtl/chukar_cal.sv bench/probe/bisection.sv
RAMPRTL := bench/probe/ramp_top.sv rtl/chukar_cal.sv bench/probe/bisection.sv bench/probe/staircase.sv

.PHONY: all kit layout layout-png views calibrate check test test-probe test-figures test-noise test-sweep test-calibrate test-model test-logic test-flow test-plots test-supply test-symmetry symmetry-swings flow signoff pending seed-check noise-parts clean

all: kit $(COSIM) $(CALTOP) $(PROBE) $(RAMP) layout views

# the kit before anything that reads it, with a one-line error
kit:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set; it must name the folder that holds sky130A"; exit 1; }
	@test -f "$$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" -a -f "$$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech" \
	    || { echo "PDK_ROOT=$$PDK_ROOT holds no sky130A kit (libs.tech/ngspice and libs.tech/magic)"; exit 1; }

# ------------------------------------------------------------------------------
# Co-simulation models
# ------------------------------------------------------------------------------

# vlnggen names the library after a .v source, so with .sv sources it writes
# a hidden .so, and it exits 0 even when Verilator fails: the mv catches that.
define vlnggen
	rm -rf $(BUILD)/$(1) && mkdir -p $(BUILD)/$(1)
	cd $(BUILD)/$(1) && ngspice vlnggen $(abspath $(2)) > vlnggen.log 2>&1
	mkdir -p $(dir $(3)) && mv $(BUILD)/$(1)/.so $(3)
endef

$(COSIM): $(RTL)
	$(call vlnggen,vlnggen/logic,$(RTL),$@)

$(CALTOP): $(CALRTL)
	$(call vlnggen,vlnggen/calibrate,$(CALRTL),$@)

$(PROBE): $(ENGINES)
	$(call vlnggen,vlnggen/probe,$(ENGINES),$@)

$(RAMP): $(RAMPRTL)
	$(call vlnggen,vlnggen/ramp,$(RAMPRTL),$@)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# every layout/NAME.py but the shared modules draws the block NAME, and
# layout/top.py draws the slice, the tile, the top and the array from them
BLOCKS  := $(filter-out draw render shapes top lef cdl,$(basename $(notdir $(wildcard layout/*.py))))
TOPS    := chukar_slice chukar_tile chukar chukar_array3
DRAWN   := $(BLOCKS) $(TOPS)
GDS     := $(DRAWN:%=$(BUILD)/gds/%.gds)
PYTHON_EXE ?= python3

layout: $(GDS)

# views committed in doc/
layout-png: $(GDS)
	$(PYTHON_EXE) layout/render.py $(BUILD)/gds doc $(BLOCKS) chukar_slice

$(BLOCKS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: layout/%.py layout/shapes.py layout/draw.py
	$(PYTHON_EXE) layout/draw.py $(BUILD)/gds $*

$(TOPS:%=$(BUILD)/gds/%.gds) &: $(wildcard layout/*.py)
	$(PYTHON_EXE) layout/draw.py $(BUILD)/gds $(TOPS)

# ------------------------------------------------------------------------------
# Views for integration
# ------------------------------------------------------------------------------

# LEF abstracts of the slice and the top, and the CDL that LVS matched
ABSTRACTS := chukar_slice chukar
LEF       := $(ABSTRACTS:%=$(BUILD)/lef/%.lef)
CDL       := $(ABSTRACTS:%=$(BUILD)/cdl/%.cdl)

views: $(LEF) $(CDL)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds spice/%.spice layout/lef.py layout/cdl.py
	$(PYTHON_EXE) layout/lef.py $< $* spice/$*.spice $@

$(BUILD)/cdl/%.cdl: $(wildcard spice/*.spice) layout/cdl.py
	python3 layout/cdl.py $* $@ $(wildcard spice/*.spice)

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

# power-up calibration of one die: CORNER and SEED (0 for nominal devices)
CORNER ?= tt
SEED   ?= 0

calibrate: kit all
	python3 bench/calibrate_die.py $(CORNER) $(SEED) $(BUILD)/calibrate/$(CORNER)_seed$(SEED)

test: test-probe test-figures test-noise test-sweep test-calibrate test-model test-logic test-flow test-plots test-supply test-symmetry

test-probe:
	tests/probe/run.sh $(BUILD)/tests/probe

test-figures:
	python3 -m pytest -q tests/figures

test-noise:
	python3 -m pytest -q tests/noise

test-sweep:
	python3 -m pytest -q tests/sweep

test-calibrate:
	python3 -m pytest -q tests/calibrate

test-model:
	python3 -m pytest -q tests/model

test-logic:
	python3 -m pytest -q tests/logic

test-flow:
	python3 -m pytest -q tests/flow

test-plots:
	python3 -m pytest -q tests/plots

test-supply:
	python3 -m pytest -q tests/supply

test-symmetry:
	python3 -m pytest -q tests/symmetry

# chukar_cal through ORFS to 6_final.odb, with its two figures
flow:
	flow/run.sh $(BUILD)/flow

# Every configuration in signoff/ side by side, each with its own wall time.
# The whole-circuit rows of chukar take most of the machine; the drawn leaves
# run their checks and their one row on two cores each. Any FAIL fails.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAF_CORES ?= 2

signoff: all
	$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

# The flow bench runs its own make, which must not inherit -j, -k and the
# job server of this one.
signoff-%:
	@start=$$(date +%s); status=0; \
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
	    signoff run signoff/$*.toml $(if $(filter chukar,$*),,-j $(LEAF_CORES)) || status=$$?; \
	echo "signoff/$*.toml: wall time $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: all test pending signoff

# trim and calibrate on one seed see the same offset (recorded in doc/). The
# trim bench sweeps every code on a seeded die only with every_code set. The
# sim exits 1 while rows such as agreement have no figure, and seed_check.py
# fails on its own where a run left no figures.
seed-check: all
	-signoff sim $(CONFIG) trim --corner tt --samples 2 --at every_code=1 --out $(BUILD)/seed-check/trim
	-signoff sim $(CONFIG) calibrate --corner tt --samples 2 --out $(BUILD)/seed-check/calibrate
	python3 tests/seed_check.py $(BUILD)/seed-check/trim/spec $(BUILD)/seed-check/calibrate/spec

# ------------------------------------------------------------------------------
# Recorded sweeps outside CI
# ------------------------------------------------------------------------------

.PHONY: ripple-phase crossings column-impedance power-up

SWEEP_JOBS    ?= 6
SWEEP_OPTIONS ?=

# calibrate over 16 ripple phases on each corner's worst seed
ripple-phase: all
	python3 bench/sweep/ripple_phase.py --jobs $(SWEEP_JOBS) --out $(BUILD)/sweep/ripple_phase $(SWEEP_OPTIONS)

# trim, delay, function and calibrate at the range crossings
crossings: all
	python3 bench/sweep/crossings.py --jobs $(SWEEP_JOBS) --out $(BUILD)/sweep/crossings $(SWEEP_OPTIONS)

# column-use residual of the worst tt die against the ramp line's impedance
column-impedance: all
	python3 bench/sweep/column_impedance.py --jobs $(SWEEP_JOBS) --out $(BUILD)/sweep/column_impedance $(SWEEP_OPTIONS)

# calibration from a supply ramp on each corner's worst die against the wait
# before reset release
power-up: all
	python3 bench/sweep/power_up.py --jobs $(SWEEP_JOBS) --out $(BUILD)/sweep/power_up $(SWEEP_OPTIONS)

# event swings of the symmetry bench from one schematic run at tt (committed)
symmetry-swings: all
	python3 bench/symmetry_swings.py $(BUILD)/symmetry-swings

# noise of the ff_hot noise bench by device (recorded in doc/)
noise-parts: all
	-signoff sim $(CONFIG) noise --corner ff_hot --out $(BUILD)/noise-parts
	python3 bench/noise_parts.py $(BUILD)/noise-parts/spec/noise/ff_hot

# ------------------------------------------------------------------------------
# Model records outside CI
# ------------------------------------------------------------------------------

.PHONY: model-parameters yield ramp plots

# model/params from trim, calibrate, delay and noise runs (committed)
model-parameters: all
	python3 model/parameters.py --jobs $(SWEEP_JOBS) --out $(BUILD)/model-parameters $(SWEEP_OPTIONS)

# 1,000 drawn dies a corner, noise on (recorded in doc/)
yield:
	python3 model/records.py yield --out $(BUILD)/records

# 10-bit ramp conversions a corner, without and with ripple (recorded in doc/)
ramp:
	python3 model/records.py ramp --out $(BUILD)/records

# datasheet curves in doc/, from signoff's own run and the records above
plots:
	python3 doc/plots.py --trim-spec $(BUILD)/signoff/chukar/spec

clean:
	rm -rf $(BUILD)
