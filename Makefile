# ------------------------------------------------------------------------------
# Makefile    build, test and sign off chukar-null
# ------------------------------------------------------------------------------

BUILD   := build
CONFIG  := signoff/chukar.toml
COSIM   := $(BUILD)/cosim/chukar_cal_cosim.so
CALTOP  := $(BUILD)/cosim/calibrate_cosim.so
PROBE   := $(BUILD)/cosim/probe_cosim.so
RTL     := rtl/chukar_cal_cosim.sv rtl/chukar_cal.sv
ENGINES := bench/probe/bisection.sv bench/probe/probe.sv
CALRTL  := bench/probe/calibrate_top.sv rtl/chukar_cal.sv bench/probe/bisection.sv

.PHONY: all calibrate check test test-probe test-figures signoff pending seed-check clean

all: $(COSIM) $(CALTOP) $(PROBE)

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

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

# power-up calibration at the typical corner, nominal devices
calibrate: all
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

test: test-probe test-figures

test-probe:
	tests/probe/run.sh $(BUILD)/tests/probe

test-figures:
	python3 -m pytest -q tests/figures

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: all test signoff pending

# trim and calibrate on one seed see the same offset (recorded in doc/). The
# sim exits 1 while rows such as agreement have no figure, and seed_check.py
# fails on its own where a run left no figures.
seed-check: all
	-signoff sim $(CONFIG) trim calibrate --corner tt --samples 2
	python3 tests/seed_check.py $(BUILD)/signoff/chukar.sim.trim+calibrate/spec

clean:
	rm -rf $(BUILD)
