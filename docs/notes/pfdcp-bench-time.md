# pfdcp: the bench's run time, and the stops at larger steps

## Seen
The first cut of bench/pfdcp (one ngspice session a seed; at vctrl = 0.48, 0.28 and 0.68 vdd
one transient each, 4 ns reference cycles; 0.5 ps step, 1 ps maximum) took 279 s for one seed
at tt (`BALRO_PFDCP_SEEDS=1 signoff sim build/pfdcp/balro.toml pfdcp --corner tt`, 2026-12-21
03:58 UTC): 64 simulated ns at about 4.6 ms a time point (`rusage all`: 6039 time points for
6 ns, 2.1 Newton iterations each, three quarters of it in the device load). Twenty seeds would
take 90 minutes a corner against the brief's 12.

A larger maximum step stops at the first edges. Copies of the seed-1 deck (run folder
build/signoff/pfdcp.sim.pfdcp/spec/pfdcp/tt, deck tran_s1.sp, run by hand with
SPICE_USERINIT_DIR=build/signoff/pfdcp.sim.pfdcp/spice in build/pfdcp/scratch):

| maximum step, method | result |
|---|---|
| 5 ps, 20 ps; trap | 'Timestep too small; time = 1.0135e-09 ... trouble with node "ref"' |
| 5 ps, 20 ps; gear | the same, at 1.0135 and 1.0196 ns |
| 5 ps, 10 ps; trap with xmu 0.3, 0.4 | the same, at 1.0135 and 1.0196 ns |
| 2 ps; trap | stopped at 16.99 ns, node vpen#branch |
| 1 ps; trap, KLU, the bench's final top | stopped at 10.99 ns (ref's third falling edge), node xpfd.xffu.n_m2_d |
| 1 ps; trap, first top | ran through (the seed-1 run above) |

The stops do not move with the generator stage's size (4/4 or 1/1 fins on the ref pin: the same
3.019 ns), so the ref pin's own time constant is not the cause here. The loop bench's detector
deck met the same stops at 1 ps (docs/notes/loop-ref-net.md) and runs at 0.5 ps.

## Cause
The stops follow the maximum step and come at or just after an edge of the reference: a step that
enters an edge (or the detector's reset after it) from a long quiet stretch is cut to nothing
(with gear too, so not trap's ringing alone). Between the edges nothing moves, yet a fixed 1 ps
or 0.5 ps maximum step pays for the quiet 90% of each cycle.

## Fix
A bench-only voltage source Vbrk (into 1 MOhm, no part of the circuit; its value stays 0) whose
PWL corners are breakpoints every 4 ps from 20 ps before each reference edge to 240 ps after it,
and from 20 ps before to 60 ps after each falling edge; elsewhere the maximum step is 50 ps; KLU.
With windows of only 60 ps after the rising edges the run stopped at 1.072 ns (node ref); with no
falling-edge windows at 3.019 ns (ref's first falling edge). With the windows above the seed-1
deck ran through at every point.
Accuracy against the run with a 1 ps maximum step and no breakpoints (seed 1, tt, the same deck;
its window-end transients ran through): the cycle charges differ by at most 0.003 fC and the
zeros by 0.04 ps at 0.28 vdd and 0.002 ps at 0.68 vdd. Windows with 6 ps spacing moved the
charges by up to 0.01 fC (0.3 ps), so 4 ps stays.
Fewer cycles: vmid runs the first cycle (sets the flops from power-up) and +2, -5, +5, -2 ps (the
zero from the line through the four, the dead zone from the pairs); each window end only the first
cycle and +2 ps, whose zero is offset - q/b with the slope b of the same seed at vmid (a slope
10% off moves it by a tenth of the cycle's distance from the zero). With the seven-cycle vmid and
three-cycle ends the seed took 87 s at tt on the loaded machine (load 7.5 on 8 cores), 30
minutes a corner.
A seed that still stops is run again once with a 0.5 ps maximum step and no breakpoints
(pfdcp_reruns counts them); a stop in that run fails the bench.

## Seen since
- tt, 04:22 run: seed 6 stopped at 15.0218 ns ('trouble with node "ref"'), inside a falling-edge
  window; its rerun at 0.5 ps ran through (3.5 minutes more). signoff stopped that run at the
  configuration's `minutes = 15` after 8 seeds: the bench needs about 30 minutes a corner on this
  loaded machine (8 ngspice runs on 8 cores), so the stanza now says minutes = 45.
- ss, 04:57 run: seed 1 stopped at 3.07213 ns, 72 ps after the reference's first falling edge
  (the window ended at 60 ps); its rerun at 0.5 ps had not finished after 10 minutes. At ss the
  falling-edge window is now 120 ps.
- The bench's time a seed at tt: about 85 s (transients 80 s, leakage 5 s) on the loaded machine:
  28 minutes for 20 seeds, against the brief's 12.
- ff, 2026-12-22: with the detector and the gating at three times their fins, the 4 ps spacing
  put up to 0.05 fC of error into a cycle's charge and spread the slope by 5.4% over the seeds.
  The vmid cycles now have 2 ps across the pump's switching (docs/notes/pfdcp-slope-spread-ff.md).
