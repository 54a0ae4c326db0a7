# div: 'timestep too small' with steps of 3 ps and more

## Seen
- Ring deck of bench/div (VCO at vctrl = vdd, band 8, into the divider and mon_counter), tt
  25 C, maximum step 3.125 ps: the run stopped at 3.07 ns with 'Timestep too small ... trouble
  with node "xvco.xck.n1"' (the clock-tap buffer's first stage). With 2.5 ps and 2 ps it ran
  (5.79 GHz, counts 15.996 and 16.001).
- Sweep deck (bench/div.sp) at 2.5 GHz, tt 25 C: a maximum step of 5 ps stopped at 2.18 ns and
  4 ps at 12.6 ns, both with 'trouble with node "xdut.xpre.ckb"' (the prescaler's input
  inverter); 3 ps and 2 ps ran and counted right.
Runs: `signoff sim build/div/balro.toml div --corner tt` folders, the decks copied and run with
`SPICE_USERINIT_DIR` at signoff's start-up file, 2026-12-21 04:08..04:30 UTC.

## Cause
Small inverter outputs (a few fins into a stage three times larger) switch in 2 to 5 ps; with
trap and a step several times that, the Newton iteration fails on them and the step collapses
(known-here: ASAP7 may need a step of 1 ps or less). Not a stiff RC: both nodes are driven by
transistors only.

## Fix
Every div transient has a maximum step of a 50th of the input period and at most 2 ps (band 0
top run: 1.25 ps). The 2.5 GHz sweep point is then 20 000 steps or more and the longest part of
the bench (about 110 s at tt).
