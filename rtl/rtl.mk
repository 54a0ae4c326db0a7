# rtl/rtl.mk: make rules of the control logic, included by the top Makefile (run from the
# project root).
#   make cosim     build/cosim/balro_cosim.so, the Verilated balro_cosim for ngspice's d_cosim,
#                  built by ngspice's own script vlnggen (Verilator + g++, -Os -fpic)
#   make rtl-lint  verilator --lint-only -Wall on balro_ctrl (and on the d_cosim wrapper)
#   make rtl-reset the Icarus reset test (tests/reset/run.sh): reset_unknown, with its self-test

RTL_SRCS   := rtl/balro_pkg.sv rtl/rst_sync.sv rtl/sync2.sv rtl/cnt_front.sv rtl/win_count.sv \
              rtl/band_search.sv rtl/trim_cal.sv rtl/lock_detect.sv rtl/monitor.sv \
              rtl/watchdog.sv rtl/seq.sv rtl/trk.sv rtl/regs.sv rtl/balro_ctrl.sv
COSIM_SRCS := $(RTL_SRCS) rtl/balro_cosim.sv
COSIM_DIR  := build/cosim
COSIM_SO   := $(COSIM_DIR)/balro_cosim.so

# Port order that d_cosim sees (generated header of the Verilated top, ranges only);
# bench/cosim_smoke.sp and the loop deck list their nodes in this order.
COSIM_IN_ORDER  := loop_i,24,0) bus_i,20,0)
COSIM_OUT_ORDER := loop_o,24,0) bus_o,19,0)

.PHONY: cosim rtl-lint rtl-reset

cosim: $(COSIM_SO)

# vlnggen names its library after the first *.v argument; given *.sv sources only it
# writes "$(COSIM_DIR)/.so" and "$(COSIM_DIR)/_obj_dir", so the rule renames the library.
# ngspice exits 0 even when Verilator or g++ fail: the rule checks for the library itself.
$(COSIM_SO): $(COSIM_SRCS) rtl/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module balro_cosim \
	  $(abspath $(COSIM_SRCS)) < /dev/null > vlnggen.log 2>&1 || true
	@if [ ! -f $(COSIM_DIR)/.so ]; then \
	  cat $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen built no library" >&2; exit 1; fi
	mv $(COSIM_DIR)/.so $@
	@got_in="$$(sed -n 's/^VL_DATA([0-9]*,//p' $(COSIM_DIR)/_obj_dir/inputs.h | tr '\n' ' ')"; \
	got_out="$$(sed -n 's/^VL_DATA([0-9]*,//p' $(COSIM_DIR)/_obj_dir/outputs.h | tr '\n' ' ')"; \
	if [ "$$got_in" != "$(COSIM_IN_ORDER) " ] || [ "$$got_out" != "$(COSIM_OUT_ORDER) " ]; then \
	  echo "cosim: d_cosim port order changed: in [$$got_in] out [$$got_out]" >&2; \
	  rm -f $@; exit 1; fi
	@echo "cosim: built $@ (in: $(COSIM_IN_ORDER); out: $(COSIM_OUT_ORDER))"

rtl-lint:
	verilator --lint-only -Wall --top-module balro_ctrl $(RTL_SRCS)
	verilator --lint-only -Wall --top-module balro_cosim $(COSIM_SRCS)

rtl-reset:
	tests/reset/run.sh build/rtl/reset
