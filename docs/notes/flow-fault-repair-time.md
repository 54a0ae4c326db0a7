# flow: fault 4 made the flow's timing repair run for minutes

**Seen.** `bash bench/flow` in a copy of the tree with tests/faults/flow_sdc_ns.patch applied
(build/flow/fault/tree, `git apply`, 21 Dec 11:33 UTC; flow/config.mk without a repair cap)
finished and printed setup_slack_ns = -1.8947, but took 1127 s against 770 s for the real
design. The clock-tree step took 174 s (17 s for the real design) and global routing 233 s
(61 s): after each, repair_timing found all 985 endpoints failing and ran some 1,600 to 1,700
optimisation iterations (147 s after global routing) for no gain (worst slack -1909 ps before
and after the tree's repair).

**Cause.** With periods of 4 ps and 0.833 ps no repair can succeed, and repair_timing has no cap
on its iterations by default (-max_iterations -1); it stops only when its progress check gives
up. The bench's budget (15 minutes in CI) was exceeded.

**Fix.** flow/repair_bound.tcl gives the stock repair_timing_helper `-max_iterations 300`
(BALRO_REPAIR_ITERATIONS in flow/config.mk), after the tree (flow/post_cts.tcl) and after global
routing (PRE_GLOBAL_ROUTE_TCL). The real design uses no setup iteration and about 15 for hold
at each step, so the cap does not change its repair; the floorplan step's own setup repair
(sizing and pin swaps only) took 42 s under the fault and is left as the flow has it.

**Result.** The real design with the cap (build/flow/run, 21 Dec 11:53 UTC) gave the same
figures as without it (setup 0.0938 ns, hold 0.0187 ns, 0 violations, 4515 cells, 549.94 um2)
in 621 s. Under the fault with the cap (build/flow/fault/tree, 12:04 UTC) the repair after the
tree took 37 s and the one after global routing 39 s; the run took 792 s and printed
setup_slack_ns = -1.9035 (hold_slack_ns = -0.1536: the ports' minimum input delays, a share of
the period, shrink with it).

## Seen later
Under fault 4 the cap does not bound the repair's pass over each failing endpoint: with the cap at
50 the log after global routing still has 1,090 iteration rows and the repair takes about 40 s, as
with 300 (flow bench runs of 2026-12-21 20:02 UTC, docs/notes/flow-bench-cost.md). The cap now
also applies at the floorplan, where it cut that repair from 42 to 15 s.
