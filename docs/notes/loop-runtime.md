# loop: the whole loop on transistors is too slow for one run of 48 cycles or more

## Seen
First whole-loop decks at tt (bench/loop, runs as in loop-cosim-timestep.md): the loop with the
first-cut blocks held 932 transistors (divider 310, monitor counter 312, pump 86, PFD 78 with its
kit flops' 2,240 extracted resistors and capacitors, VCO 52) and ran at about 26 s per simulated
ns with a 2.8 ps maximum step and about 50 s per ns with 1 ps. A settled run of 48 reference
cycles after the first comparison (about 200 ns, plus the start) would take about 90 minutes at
tt at the 2.8 ps step, over the specification's 30 minutes a corner.

## Cause
BSIM-CMG evaluation per device and step dominates; the divider and the monitor counter, built
of static master-slave flops, hold two thirds of the devices and switch at the prescaler's rate,
and a 7 GHz ring needs about 50 steps a cycle.

## Fix
1. The loop bench takes the split that the specification allows past 30 minutes a corner: a
   settling run with the VCO and divider behavioural, fitted at the corner to the transistor VCO
   (every other block on transistors, the logic co-simulated), and a short run of the whole loop on
   transistors that shows the count, the sign of the correction and the power. Each figure names
   its run (bench/loop header).
2. The divider and the monitor counter are being rebuilt with far fewer devices (issue of the
   same landing; see the divider and monitor notes).
