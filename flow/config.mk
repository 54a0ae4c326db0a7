# flow/config.mk: balro_ctrl (architecture, section 3) through OpenROAD-flow-scripts on the
# kit's asap7 platform. Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; bench/flow sets
# BALRO_ROOT (the tree it runs in), BALRO_RTL_SRCS (rtl/rtl.mk's RTL_SRCS, one list for lint,
# co-simulation and the flow) and WORK_HOME (the run folder: nothing is written into FLOW_HOME).

ifeq ($(strip $(BALRO_ROOT)),)
  $(error flow/config.mk: BALRO_ROOT is unset (run bash bench/flow))
endif
ifeq ($(strip $(BALRO_RTL_SRCS)),)
  $(error flow/config.mk: BALRO_RTL_SRCS is empty (run bash bench/flow))
endif

export PLATFORM    = asap7
export DESIGN_NAME = balro_ctrl
export DESIGN_NICKNAME = balro_ctrl

# ---- synthesis ----
# SystemVerilog through read_slang (built into Yosys): packages, `logic`, functions in
# packages and always_ff as written; the flat netlist keeps the hierarchy in its register
# names (u_cnt_front.u_gray_sync...), which the SDC's crossing exceptions name.
export VERILOG_FILES      = $(addprefix $(BALRO_ROOT)/,$(BALRO_RTL_SRCS))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BALRO_ROOT)/flow/balro_ctrl.sdc
# Synthesis maps against the slow Liberty (SS, 0.63 V, 100 C): the platform's default corner
# is the fast one, which would leave the slow corner short ('signoff help closing', asap7).
export CORNER              = WC

# ---- corners for placement, tree, repair and the final report ----
# Both corners in every OpenROAD session, so repair_timing sees setup at slow and hold at fast.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# Hold repaired to 20 ps over zero: covers the difference between the flow's global-route
# parasitics at repair and the extracted parasitics of the final report (ps, the kit's unit).
export HOLD_SLACK_MARGIN = 20

# ---- floorplan ----
# About 3,900 cells after synthesis (513 um2, 484 of them flops) and 4,500 routed (with a tie
# cell for each flop's unused set input and the hold buffers): 40% core utilisation (a core of
# about 36 x 36 um) routes on M2..M7 with no DRC left; 2 um core margin for the pins.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
# Global placement density: spreads the cells a little over the core (routability).
export PLACE_DENSITY     = 0.55

# ---- clock tree and timing repair ----
# The stock CTS repair is replaced by flow/post_cts.tcl: the SDC is read again once the tree
# is built (propagated clocks), then setup and hold are repaired at both corners and the
# cells legalised ('signoff help closing', every kit).
# At most 14 registers on a leaf buffer: the SDC's max_fanout of 16 binds the tree too, and the
# tree builder adds a dummy load to a leaf to balance it (leaves of 17 to 20 at the default and
# at 16: docs/notes/flow-cts-leaf-fanout.md).
export CTS_CLUSTER_SIZE       = 14
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BALRO_ROOT)/flow/post_cts.tcl
# SDC_FILE is unset by the time POST_CTS_TCL runs: the path under a name of our own.
export BALRO_SDC              = $(SDC_FILE)
# A cap on the optimisation iterations of each timing repair, at the floorplan, after the tree
# and after global routing (flow/repair_bound.tcl): the real design needs at most 15 (hold
# after the tree), so 50 never binds it. With every endpoint failing (fault 4) a repair would
# otherwise run for minutes and gain nothing (docs/notes/flow-fault-repair-time.md).
export BALRO_REPAIR_ITERATIONS = 50
export PRE_FLOORPLAN_TCL       = $(BALRO_ROOT)/flow/repair_bound.tcl
export PRE_GLOBAL_ROUTE_TCL    = $(BALRO_ROOT)/flow/repair_bound.tcl

# ---- routing and reports ----
# The detailed router reuses the access points that global routing computed and kept up to
# date through its repairs, instead of computing them a second time (98 s of CPU).
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
# The bench's figures come from flow/final_sta.tcl and the router's own DRC count, so the
# flow's per-stage metrics reports and its IR drop analysis are not run.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
