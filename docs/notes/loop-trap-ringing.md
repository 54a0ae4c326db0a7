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

## Fix
Gear was tried first and stopped sooner, with the same message (43.7 ns; 39.7 ns with 1 GOhm
shunts). With trap and `.options rshunt=1e12` (1 TOhm from every node to ground, at most 0.7 pA
a node, nothing against the 10 nA leakage budget of vctrl) the same settling deck ran through
60 ns and then its whole length (copies of settle.sp, `ngspice -b`; the whole length is in the
README's run table); with 1 GOhm it also ran through 60 ns. Every loop deck of bench/loop now
carries the 1 TOhm shunts. The shunts give the Newton iterations a path on nodes that the
extracted flop and the arbiter leave nearly floating between edges; the cause is not pinned down
further.
