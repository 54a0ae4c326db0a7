# flow: the flow bench's CPU cost

The flow bench (bench/flow) takes balro_ctrl through OpenROAD-flow-scripts on asap7 with two
threads and then times the routed design with flow/final_sta.tcl. Fault 4
(tests/faults/flow_sdc_ns.patch) runs it a second time, and that run is the long pole of CI's
fault stage. We measured where its CPU
seconds go, removed the work that buys nothing for this design, and kept every figure.

## Where the time goes

The run before the change used 1199 s of CPU (1122 s user, 76 s system) and 727 s of wall time.
The detailed router alone took 803 s of it:

| part of the detailed route | CPU s |
|---|---|
| pin access (computed again after global routing had done it) | 98 |
| iteration 0, 997 violations left | 290 |
| iteration 1, 70 left | 302 |
| iteration 2, 16 left | 78 |
| iteration 3, none left | 15 |

Global routing took 124 s, of which 92 s were its own pin access. Every other OpenROAD step
costs about 6 s before it starts, because it reads the slow and the fast Liberty of asap7 (the
AO and OA libraries are 20 MB each), and most steps then printed a metrics report that nothing
reads.

Iterations 1 and 2 are part of the router's fixed schedule: each reroutes every worker that
holds a violation, and after iteration 0 nearly every worker holds one. A profile of iteration 0
(perf) shows the time spread over the maze search and its spacing costs, with no single part
to remove.

## Changes

| change | file | CPU saved |
|---|---|---|
| the detailed router reuses the access points of global routing (`-no_pin_access` in DETAILED_ROUTE_ARGS) | flow/config.mk | 98 s |
| no metrics reports in any step (SKIP_REPORT_METRICS = 1) | flow/config.mk | about 55 s with the next row |
| no IR drop analysis in the final report (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty) | flow/config.mk | |
| repair cap of 50 iterations (was 300), now also at the floorplan (PRE_FLOORPLAN_TCL) | flow/config.mk, flow/repair_bound.tcl | none for the real design, about 27 s under fault 4 |
| layout plot drawn with solid fill and written as a 4-bit palette PNG | flow/layout_png.py | none (the file: 214 kB to 80 kB) |

The layout plot (design review M8) was made again from the run after with
`make flow-png FLOW_RUN=build/signoff/hf_final.sim.flow/spec/flow/tt`. It shows the same
layers and caption, and it is 80,013 bytes against 214,342 before.

The router's reuse of the access points was checked on the same global route
(5_1_grt.odb of the run before): with and without `-no_pin_access`, iteration 0 left the same
997 violations of the same types and the same 12229 um of wire. The final figures of the run
after are the same as before, digit for digit. The bench's figures come from
flow/final_sta.tcl and from the router's DRC count, which the router writes itself, so the
metrics reports and the IR drop analysis fed nothing. The real design needs at most 15
iterations in any repair, so a cap of 50 does not bind it.

Threads stay at two (NUM_CORES=2 in bench/flow). With NUM_CORES = 8 (`nproc`), global placement
alone took 283 s of CPU against 29 s at two threads, so that run was stopped there. A detailed
route iteration 0 on one thread took 299 s of CPU against 290 to 322 s on two, so one thread
would only lengthen the run.

## Runs

Every run was `signoff sim` of a copy of signoff/balro.toml in build/h_flow/ whose flow command
was `export SIGNOFF_DIR=$(realpath "$SIGNOFF_DIR"); cd build/h_flow/t_NAME && bash bench/flow`,
where build/h_flow/t_NAME holds copies of bench/flow, flow/ and rtl/ taken when the run
started, so that edits in the tree could not reach a running flow. CPU is user plus system of
the whole command (`/usr/bin/time -f "%U %S %e" signoff sim build/h_flow/hf_NAME.toml flow`).
The machine was shared with other benches, so the same router iteration varied by about 10%
from run to run.

| | before | after | fault 4, after |
|---|---|---|---|
| start (UTC, 21 Dec) | 19:22 | 20:09 | 20:02 |
| CPU s (user + system) | 1199 (1122 + 76) | 1056 (988 + 68) | 1310 (1208 + 102) |
| wall s | 727 | 626 | 773 |
| setup_slack_ns (slow, fast) | 0.0938 (0.0938, 0.1237) | 0.0938 (0.0938, 0.1237) | -1.9096 (-1.9096, -0.8872) |
| hold_slack_ns (slow, fast) | 0.0187 (0.0542, 0.0187) | 0.0187 (0.0542, 0.0187) | -0.1555 (-0.1555, -0.0843) |
| flow_drc, flow_antenna, flow_unrouted | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| flow_slew, flow_cap, flow_fanout | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| violations | 0 | 0 | 0 |
| flow_area_um2 | 549.94 | 549.94 | 700.71 |
| flow_power_mw | 0.5456 | 0.5456 | 0.6453 |
| flow_cells | 4515 | 4515 | 5920 |
| rows | all three met | all three met | flow_setup and flow_hold missed |

Each step's elapsed and CPU seconds, from the flow's logs (final_sta is not timed there):

| step | before elapsed | before CPU | after elapsed | after CPU | fault 4 elapsed | fault 4 CPU |
|---|---|---|---|---|---|---|
| 1_1_yosys_canonicalize | 1.5 | 1.5 | 1.6 | 1.6 | 1.7 | 1.7 |
| 1_2_yosys | 13.8 | 13.9 | 10.9 | 11.1 | 11.0 | 11.2 |
| 1_synth | 5.7 | 5.7 | 5.1 | 5.1 | 5.6 | 5.6 |
| 2_1_floorplan | 10.3 | 10.9 | 5.7 | 6.3 | 20.0 | 32.2 |
| 2_2_floorplan_macro | 6.4 | 6.4 | 4.7 | 4.7 | 5.3 | 5.3 |
| 2_3_floorplan_tapcell | 5.9 | 5.9 | 5.5 | 5.4 | 4.8 | 4.7 |
| 2_4_floorplan_pdn | 6.6 | 6.5 | 5.8 | 5.8 | 5.5 | 5.5 |
| 3_1_place_gp_skip_io | 6.2 | 7.3 | 6.4 | 7.5 | 6.6 | 7.8 |
| 3_2_place_iop | 7.1 | 7.1 | 5.4 | 5.4 | 7.1 | 7.1 |
| 3_3_place_gp | 25.7 | 34.8 | 17.0 | 25.3 | 24.7 | 35.9 |
| 3_4_place_resized | 18.4 | 21.3 | 9.3 | 10.3 | 8.5 | 9.6 |
| 3_5_place_dp | 15.6 | 17.7 | 6.6 | 6.6 | 7.6 | 7.6 |
| 4_1_cts | 26.9 | 33.9 | 15.5 | 18.4 | 51.8 | 85.6 |
| 5_1_grt | 69.1 | 124.3 | 55.0 | 101.0 | 136.9 | 250.5 |
| 5_2_route | 420.5 | 803.1 | 397.0 | 756.9 | 397.1 | 750.1 |
| 5_3_fillcell | 6.9 | 6.8 | 5.8 | 5.8 | 6.1 | 6.1 |
| 6_1_fill | 6.2 | 6.2 | 6.7 | 6.7 | 6.6 | 6.6 |
| 6_1_merge | 3.7 | 3.6 | 4.4 | 4.4 | 4.3 | 4.3 |
| 6_report | 26.6 | 30.5 | 13.4 | 15.0 | 14.0 | 15.7 |
| sum | 683.1 | 1147.4 | 581.8 | 1003.3 | 725.2 | 1253.1 |

The router's iterations in the run after took 322, 315, 86 and 16 s of CPU against 290, 302,
78 and 15 s before, for the same routing, which is the machine's load rather than the change.

For fault 4 the patch was applied with `patch -p1 < tests/faults/flow_sdc_ns.patch` inside
build/h_flow/t_fault (copies of bench/flow, flow/, rtl/ and the patch), never in the project.
The flow finished, routed with no violation, and its own timing gave a setup slack of
-1.9096 ns, so flow_setup fails. The floorplan's repair took 15 s there (42 s before, without a
cap). The repairs after the tree and after global routing still took 37 s and 42 s: the cap
bounds the repair's optimisation iterations but not its pass over each of the 985 failing
endpoints (1090 rows in the global route's log).

## What did not help

- A pad of one site on each side in detailed placement (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1)
  cut global routing's pin access from 86 s to 19 s, but the router then needed seven
  iterations and 910 s, and the run took 1168 s (setup 0.0937 ns, hold 0.0194 ns). Dropped.
- Routing on M2 to M5 only (M6 and M7 carry no signal wire): iteration 0 took 307 s against
  322 s, within the run-to-run spread. Dropped.

## Not reached

The aim of 450 s is not met: the run after took 1056 s. Iterations 0 to 3 of the detailed
route are about 690 s of work for this placement, and no setting of the flow that leaves the
layout as it is makes them shorter. The power rails' M1 to M2 via arrays (133 arrays of 993
cuts) are not the cause: with all of them removed from the same global route, iteration 0 took
275 s and left the same 997 violations. What remains would change the layout and is a design
decision, for example the 493 tie cells (one per register's unused set input, a tenth of the
nets) or the core utilisation of 40%.
