# logic: the co-simulated logic at time zero

## Seen
1. `bench/cosim_smoke.sp` (run from the project root after `make cosim`): the operating
   point lists every d_cosim output at 0 V, and `t_div_rst_set = 3e-11`: div_rst, held by
   rst_n = 0 from t = 0, only rises 30 ps into the run. band, trim, p and s likewise read 0
   until then.
2. A Verilated model never sees a reset edge when rst_n is low from t = 0 (the adc_bridge
   hands it 0, the value it already holds), so `always_ff @(posedge clk or negedge rst_ni)`
   never runs its reset branch; every flop keeps Verilator's power-up value 0. Icarus is the
   same when rst_n is initialised to 0 in its declaration: a quick reset bench in the run
   folder gave unknown band/trim/rdata (`reset_unknown_fails = 6`); started at X and then
   driven low, it gave `reset_unknown_fails = 0`.

## Cause
1. d_cosim sets its outputs to 0 at initialisation and first steps the Verilated model after
   the first accepted time step; its results come out `delay` later.
2. An asynchronous reset in an event-driven or cycle-based simulator acts on the edge.

## Fix
1. Not in the logic: the loop deck should start with rst_n low for longer than the first step
   plus the d_cosim delay (100 ps is ample), or accept 0 codes for the first ~30 ps; the
   operating point is computed with all logic outputs at 0 (pump_en = 0, band = 0).
2. Every flop of balro_ctrl resets to 0, so the power-up state of the Verilated model is the
   reset state. Register defaults that are not 0 (N, band and trim from the straps, EN = 1,
   TRIM_K = 248) are a multiplexer on a written flag that resets to 0, so they are right with
   no edge and no clock. The later cuts keep this rule (state machines encode their reset state
   as 0). The Icarus reset test of the logic bench should start rst_n at X (or 1) and then
   drive it low.
