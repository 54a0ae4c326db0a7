# loop: trap ringing on the reference net stops the settling run

## Seen
The settling run of bench/loop at tt (behavioural VCO and divider, the rest on transistors, trap,
2.8 ps maximum step; run folder copy of the bench) stopped 159.7 ns in:

    doAnalyses: TRAN:  Timestep too small; time = 1.59683e-07, timestep = 3.5e-24: trouble with node "ref"

The saved waveform shows the reference net, steady at 0 V between its edges, swinging by -3.4 mV
and back from one step to the next just as the feedback input fell (159.65 ns). The whole-loop
transistor run stopped the same way once ('trouble with node "ref"', 9.55 ns).

## Cause
The reference net drives the kit flop's clock pin, an RC-extracted network of 0.002..0.06 fF
capacitors behind small resistors, through the source's 1 kOhm: a stiff node. The trapezoidal
rule does not damp such a node; a disturbance coupled in (here the feedback edge, through the
early/late sampler and the flop) rings from step to step until Newton's iterations fail.

## Fix (partial; the cause stays open)
- Gear stopped sooner, with the same message (43.7 ns; 39.7 ns with 1 GOhm shunts).
- Trap with 1 TOhm shunts on every node (`rshunt=1e12`) ran the settling deck to 187.7 ns, then
  stopped the same way.
- Trap with 1 GOhm shunts (`rshunt=1e9`, at most 0.7 nA a node; 0.06 ps of static phase error
  on vctrl and vcp together) and 50 Newton iterations a point (`itl4=50`) is what the loop decks
  use now. Runs still stop at times: in the CI run of 2026-12-20 the tt transistor run stopped
  36.2 ns in at 2.8 ps and ran through at 2.6 ps; the tt settling run (run folder copy, after the
  start fix) stopped 105 ns in at 2.8 ps and ran through at 2.6 ps.
- So bench/loop runs a stopped loop run again at a 7% shorter maximum step, twice at most, and
  prints loop_retries. Looser tolerances (vntol 10 uV, abstol 10 pA; reltol 2e-3) stopped sooner
  (6.5 and 27.1 ns) and are not used.

## Later (2026-12-21)
The shunts and retries treated symptoms. The stops that remained came from stiff nodes elsewhere:
the monitor counter's and the early/late sampler's stack nodes without wire load (loop-stops.md)
and, at ff, the VCO's unloaded buffer copies (loop-ff-buffer-load.md). A stop's 'trouble with
node X' names the first unconverged node in the deck's order, not necessarily the stiff one.
