# model/model.mk: the event-driven loop model, included by the top Makefile (run from the
# project root). Outputs go to build/model/.
#   make model-build   build/model/balro_model (figures, calibrate, step), build/model/balro_plot
#                      (PNG line plots of table columns), build/model/logic_bench (from
#                      model/logic_bench.cpp, the logic bench's cases) and the tests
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

MODEL_LIB_SRC := params interp filter force pump pfd ring divider reference loop linear bench plot ramp
MODEL_LIB_OBJ := $(MODEL_LIB_SRC:%=$(MODEL_DIR)/%.o) $(MODEL_DIR)/logic.o
# the loop bench's measurement (phase error, settling, peak) is balro_meas's own code, so the
# model's step figures are computed exactly as the transistor run's
MODEL_MEAS_OBJ := $(MODEL_DIR)/meas_figures.o $(MODEL_DIR)/meas_wave.o
MODEL_HDR := $(wildcard model/*.h)
MODEL_VLIB := $(MODEL_VOBJ)/libVbalro_ctrl.a $(MODEL_VOBJ)/libverilated.a

.PHONY: model-build model-test

model-build: $(MODEL_DIR)/balro_model $(MODEL_DIR)/balro_plot $(MODEL_DIR)/test_model \
             $(MODEL_DIR)/logic_bench $(MODEL_DIR)/balro_tuning_plot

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

$(MODEL_DIR)/balro_plot: $(MODEL_DIR)/plot_main.o $(MODEL_DIR)/plot.o
	$(MODEL_LINK)

# The ring's tuning curves (f and local Kvco over the pump's window, every band of one run of
# the tuning bench bench/tuning.sp) as a PNG: model/tuning_plot.cpp, tested against logs of
# known answer by model/tests/tuning_plot_test.sh (part of model-test).
#   build/model/balro_tuning_plot --log build/signoff/NAME.sim.tuning/spec/tuning/C_temp_T/run.log \
#     --out docs/plots/tuning_C_T.png --title "... (the run)"
$(MODEL_DIR)/balro_tuning_plot: $(MODEL_DIR)/tuning_plot.o $(MODEL_DIR)/plot.o
	$(MODEL_LINK)

.PHONY: tuning-plot-test
tuning-plot-test: $(MODEL_DIR)/balro_tuning_plot
	bash model/tests/tuning_plot_test.sh $(MODEL_DIR)/balro_tuning_plot $(MODEL_DIR)/tuning_test

model-test: tuning-plot-test

$(MODEL_DIR)/test_model: $(MODEL_DIR)/tests/test_model.o $(MODEL_LIB_OBJ) $(MODEL_MEAS_OBJ) $(MODEL_VLIB)
	$(MODEL_LINK)

# The logic's bench: its cases are helper rtl's model/logic_bench.cpp. Missing: a clear stop.
model/logic_bench.cpp:
	@echo "model: model/logic_bench.cpp (the logic bench's cases) does not exist yet" >&2; exit 1

$(MODEL_DIR)/logic_bench: $(MODEL_DIR)/logic_bench.o $(MODEL_LIB_OBJ) $(MODEL_MEAS_OBJ) $(MODEL_VLIB)
	$(MODEL_LINK)

model-test: $(MODEL_DIR)/test_model
	$(MODEL_DIR)/test_model tests/cases

# The cold start at N = 28 as a PNG (the datasheet's lock transient, from the model):
#   make model-plot MODEL_PARAMS=tests/cases/params_ss.txt
# writes build/model/plots/cold_start_<corner>.png and its trace (the corner is the file's).
MODEL_PARAMS ?= tests/cases/params_tt.txt
.PHONY: model-plot
model-plot: $(MODEL_DIR)/balro_model $(MODEL_DIR)/balro_plot
	@test -f $(MODEL_PARAMS) || { echo "model-plot: no $(MODEL_PARAMS)" >&2; exit 1; }
	@mkdir -p $(MODEL_DIR)/plots
	@c=$$(awk '$$1 == "corner" { print $$2; exit }' $(MODEL_PARAMS)); \
	tr=$(MODEL_DIR)/plots/cold_start_$$c.txt; png=$(MODEL_DIR)/plots/cold_start_$$c.png; \
	$(MODEL_DIR)/balro_model calibrate --params $(MODEL_PARAMS) --n 28 --trace $$tr && \
	$(MODEL_DIR)/balro_plot --out $$png \
	  --title "Cold start, N = 28, corner $$c (model)" \
	  --xlabel "time from power-up (us)" \
	  --panel "ring frequency (GHz)" --series $$tr:t_us:f_ring_ghz \
	  --panel "control voltage (V)" --series $$tr:t_us:vctrl_v:vctrl --series $$tr:t_us:vcp_v:vcp \
	  --panel "band code" --series $$tr:t_us:band && \
	echo "model-plot: wrote $$png"

# the jitter estimate (balro_jitter) and its tests
include model/noise.mk
