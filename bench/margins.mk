# bench/margins.mk: the margins step of the plan (architecture section 6, step 3), included by the
# top Makefile. Run from the project root.
#   make wireloads            the slow-corner benches osc, div, pfdcp, monfe and model at wlf = 1 and
#                             wlf = 2 (every wire load doubled); for each row, what signoff printed
#                             (value, limit, met / missed / measured) at both, the margin from those
#                             printed numbers, and the move (bench/wireloads); about 60 minutes
#   make crossings            each block's shortest bench at the crossings (ss cold, ff hot at
#                             0.665 V, passives against the process); table in $(MARGINS_OUT)/crossings.md
#   make margins-test         balro_margins (the table printer of both) against inputs of known answer
# balro_margins reads no configuration and judges no row: signoff does that, in its own run.
# WL_BENCHES and XING_BENCHES choose the benches; MARGINS_OUT the folder of the runs and tables;
# MARGINS_RUNS the folder of runs made earlier (with WL_RUN=0 / XING_RUN=0: tables only, no run);
# MARGINS_CONFIG the configuration handed to signoff sim (default signoff/balro.toml).
WL_BENCHES ?= osc div pfdcp monfe model
XING_BENCHES ?= osc div pfd pump force elsamp gray pfdcp monfe
MARGINS_OUT ?= build/margins
MARGINS_RUNS ?= $(MARGINS_OUT)
MARGINS_CONFIG ?= signoff/balro.toml
MARGINS_BUILD := build/meas
MARGINS_CXX ?= g++
MARGINS_CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Wpedantic

.PHONY: wireloads crossings margins-build margins-test

$(MARGINS_BUILD)/balro_margins: meas/margins.cpp meas/margins_main.cpp meas/margins.h
	@mkdir -p $(@D)
	$(MARGINS_CXX) $(MARGINS_CXXFLAGS) meas/margins.cpp meas/margins_main.cpp -o $@

$(MARGINS_BUILD)/test_margins: meas/margins.cpp meas/tests/test_margins.cpp meas/margins.h
	@mkdir -p $(@D)
	$(MARGINS_CXX) $(MARGINS_CXXFLAGS) -Imeas meas/margins.cpp meas/tests/test_margins.cpp -o $@

margins-build: $(MARGINS_BUILD)/balro_margins

margins-test: $(MARGINS_BUILD)/test_margins
	$(MARGINS_BUILD)/test_margins $(MARGINS_BUILD)/tests/margins_work

wireloads: margins-build
	MARGINS_OUT=$(MARGINS_OUT) MARGINS_RUNS=$(MARGINS_RUNS) MARGINS_CONFIG=$(MARGINS_CONFIG) bash bench/wireloads $(WL_BENCHES)

crossings: margins-build
	MARGINS_OUT=$(MARGINS_OUT) MARGINS_RUNS=$(MARGINS_RUNS) MARGINS_CONFIG=$(MARGINS_CONFIG) bash bench/crossings $(XING_BENCHES)
