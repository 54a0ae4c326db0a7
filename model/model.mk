# model/model.mk: the event-driven loop model, included by the top Makefile (run from the
# project root). Outputs go to build/model/.
#   make model-build   build/model/balro_model (figures, calibrate, step), build/model/logic_bench
#                      (from model/logic_bench.cpp, the logic bench's cases) and the tests
#   make model-test    runs the model's tests (signals and loops of known answer)
# The logic is Verilated from the RTL sources (rtl/rtl.mk's RTL_SRCS) into build/model/vobj,
# -O2, no -march=native.

MODEL_DIR   := build/model
MODEL_VOBJ  := $(MODEL_DIR)/vobj
# the package first, the top, and every other module found by name in rtl/ (-y rtl)
MODEL_RTL   := rtl/balro_pkg.sv rtl/balro_ctrl.sv
MODEL_RTL_ALL := $(wildcard rtl/*.sv)
VERILATOR   ?= verilator
VL_ROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_CXX   ?= g++
MODEL_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -Wpedantic
MODEL_VLFLAGS  := -I$(MODEL_VOBJ) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd

MODEL_LIB_SRC := params interp filter force pump pfd ring divider reference loop linear bench ramp
MODEL_LIB_OBJ := $(MODEL_LIB_SRC:%=$(MODEL_DIR)/%.o) $(MODEL_DIR)/logic.o
# the loop bench's measurement (phase error, settling, peak) is balro_meas's own code, so the
# model's step figures are computed exactly as the transistor run's
MODEL_MEAS_OBJ := $(MODEL_DIR)/meas_figures.o $(MODEL_DIR)/meas_wave.o
MODEL_HDR := $(wildcard model/*.h)
MODEL_VLIB := $(MODEL_VOBJ)/libVbalro_ctrl.a $(MODEL_VOBJ)/libverilated.a

.PHONY: model-build model-test

model-build: $(MODEL_DIR)/balro_model $(MODEL_DIR)/test_model $(MODEL_DIR)/logic_bench

# Verilate balro_ctrl. Warnings are rtl-lint's business (make rtl-lint); here they do not stop
# the build. The library's name and the generated header are checked after the build.
$(MODEL_VLIB) $(MODEL_VOBJ)/Vbalro_ctrl.h &: $(MODEL_RTL_ALL) model/model.mk
	@test -n "$(VL_ROOT)" || { echo "model: verilator not found" >&2; exit 1; }
	rm -rf $(MODEL_VOBJ)
	mkdir -p $(MODEL_VOBJ)
	$(VERILATOR) --cc --build -j 4 -Wno-fatal --no-timing --top-module balro_ctrl -y rtl \
	  --Mdir $(MODEL_VOBJ) -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	  $(MODEL_RTL) > $(MODEL_VOBJ)/verilator.log 2>&1 || \
	  { cat $(MODEL_VOBJ)/verilator.log >&2; echo "model: Verilator failed" >&2; exit 1; }
	@for f in $(MODEL_VLIB) $(MODEL_VOBJ)/Vbalro_ctrl.h; do \
	  test -f $$f || { echo "model: Verilator built no $$f" >&2; exit 1; }; done

$(MODEL_DIR)/logic.o: model/logic.cpp $(MODEL_HDR) $(MODEL_VOBJ)/Vbalro_ctrl.h
	@mkdir -p $(MODEL_DIR)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_VLFLAGS) -c $< -o $@

$(MODEL_DIR)/%.o: model/%.cpp $(MODEL_HDR)
	@mkdir -p $(MODEL_DIR)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_DIR)/meas_%.o: meas/%.cpp $(wildcard meas/*.h)
	@mkdir -p $(MODEL_DIR)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_DIR)/tests/%.o: model/tests/%.cpp $(MODEL_HDR)
	@mkdir -p $(MODEL_DIR)/tests
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

MODEL_LINK = $(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -pthread -o $@

$(MODEL_DIR)/balro_model: $(MODEL_DIR)/main.o $(MODEL_LIB_OBJ) $(MODEL_MEAS_OBJ) $(MODEL_VLIB)
	$(MODEL_LINK)

$(MODEL_DIR)/test_model: $(MODEL_DIR)/tests/test_model.o $(MODEL_LIB_OBJ) $(MODEL_MEAS_OBJ) $(MODEL_VLIB)
	$(MODEL_LINK)

# The logic's bench: its cases are helper rtl's model/logic_bench.cpp. Missing: a clear stop.
model/logic_bench.cpp:
	@echo "model: model/logic_bench.cpp (the logic bench's cases) does not exist yet" >&2; exit 1

$(MODEL_DIR)/logic_bench: $(MODEL_DIR)/logic_bench.o $(MODEL_LIB_OBJ) $(MODEL_MEAS_OBJ) $(MODEL_VLIB)
	$(MODEL_LINK)

model-test: $(MODEL_DIR)/test_model
	$(MODEL_DIR)/test_model tests/cases

# the jitter estimate (balro_jitter) and its tests
include model/noise.mk
