# div: the full N sweep cannot run in a few minutes on transistors

## Seen
bench/div.sp runs, for each of N = 16..28, one transient from rst release to the fourth fb
edge (3 fb periods), at 2.5 GHz and at the corner's top frequency, with a maximum step of 1 ps.
A local copy of the deck at tt (own folder, signoff's header with the tt values; foreach
restricted to 11e9, N = 16, 19, 22, 25, 28) took about 2 minutes for each N at 11 GHz.
The ngspice statistics of a 2 ns piece (`rusage all`): 2195 time points, 2.9 Newton
iterations a point, 2.6 ms a iteration, 88% of it in device evaluation (about 300 BSIM-CMG
devices: prescaler 60, pulse_swallow 220, the kit flop load, the kit inverter pair).

## Cause
The sweep is about 1050 input cycles a frequency. At 2.5 GHz and 1 ps steps that is 420 000
steps, at 11 GHz 96 000; at about 7.5 ms a step this is some 65 minutes at 2.5 GHz and 12 at
11 GHz, over two hours at a corner with the 7 GHz power run, against "a few minutes" in the
brief and signoff's default run limit of 30 minutes.

## Fix (open)
Not fixed here. Choices, each cutting the 2.5 GHz sweep, which is 80% of the time:
- one fb period at each N instead of three at 2.5 GHz (about half);
- one transient a frequency with P and S stepped after each fb edge (no restarts; 286 cycles);
- at 2.5 GHz only N = 16, 19, 27, 28: the counters are static logic whose function does not
  depend on the rate, and no node in the divider is dynamic, so the low end checks leakage and
  slow edges, which any N shows;
- or a `minutes` limit of about 150 for this development bench.

## Fix (taken)
bench/div.sp now runs one transient a frequency (2.5 GHz and the corner's top) in which P
and S step through N = 16, 19, 27, 28, three fb periods each (sources through 1 kOhm with
20 ps edges): 270 input cycles a frequency instead of about 1050. A short first run to the
first fb edge after the release places the changes: P and s1 two input cycles before a load
edge (state 001, where only s0 and P are read), s0 6.5 cycles before it (state 010, where only
s1 is read), so every measured period lies wholly at one setting. Each of the 12 fb edges is
checked against the edge expected from the first one (error if off by more than T/4). The
kit inverter pair and kit flop in the bench were replaced by a pulse source through 1 kOhm
and a 2 fF model of the fb load, and the divider is 158 devices instead of 310
(div-device-count.md). `signoff sim signoff/balro.toml div --corner CORNER` took 13 min 49 s
at tt, 12 min 13 s at ff and 14 min 27 s at ss (wall time, other benches running on the
machine); a copy of the deck at tt in the own folder took 12 min 4 s. The 2.5 GHz run (about 110 ns at
a 1 ps maximum step, some 110 000 steps) is most of it: "a few minutes" is not reached with a
1 ps step at 2.5 GHz.

## Later (2026-12-21): the command bench bench/div
The divider must now count from 2.5 GHz to the ring's own top +10% (design review L3), which the
bench measures first, so `div` is a command bench (bench/div) with bench/div.sp as its sweep
template: one fb period for each of N = 16, 19, 27, 28 a frequency (90 input cycles after a
10-cycle first run), the sweep points 2.5 GHz, 1.1 and 1.25 times the ring's top, three ring
runs. At tt 25 C with a middle sweep point and 1.5x: 484 s (ring deck 99 s, 2.5 GHz 113 s,
middle 93 s, 1.1x 65 s, 1.25x 73 s, 1.5x 42 s; maximum step 2 ps: div-bench-step.md), over the
6-minute budget; the middle and 1.5x points were left out (the ring runs at the bands for N = 16
and 28 lie between 2.5 GHz and the top).
