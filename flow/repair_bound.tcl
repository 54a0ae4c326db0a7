# flow/repair_bound.tcl: a bound on the flow's timing repair at the floorplan
# (PRE_FLOORPLAN_TCL of flow/config.mk), after the clock tree (sourced by flow/post_cts.tcl)
# and after global routing (PRE_GLOBAL_ROUTE_TCL). The stock helper repair_timing_helper is
# given -max_iterations $BALRO_REPAIR_ITERATIONS, OpenROAD's cap on the repair's optimisation
# iterations. The real design needs about 5 setup iterations at the floorplan, about 15 for
# hold after the tree (one a hold buffer) and none after global routing, far inside the cap.
# Under fault 4 (the SDC's periods in ns, 985 failing endpoints) the cap cut the floorplan's
# repair from 42 s to 15 s; it does not bound the repair's pass over every failing endpoint,
# so the repairs after the tree and after global routing still take about 40 s each
# (docs/notes/flow-fault-repair-time.md, docs/notes/flow-bench-cost.md).
if { [info procs orfs_repair_timing_helper] eq "" } {
  rename repair_timing_helper orfs_repair_timing_helper
  proc repair_timing_helper { args } {
    orfs_repair_timing_helper -max_iterations $::env(BALRO_REPAIR_ITERATIONS) {*}$args
  }
}
