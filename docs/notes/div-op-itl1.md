# div: operating point at ff, -40 C needs itl1 = 500

## Seen
The static divider (prescaler45 + pulse_swallow, all nodes driven by a gate or a keeper) gave
no operating point at ff, 0.735 V, -40 C with ngspice's default itl1 = 100: gmin stepping,
source stepping and the transient op all failed ('trouble with node xdut.xpre.ckn', NaN).
Own folder, signoff's ff header, the divider with ck, P, S and rst as DC sources, `op` with
ck at 0 and rst high; at tt 25 C and ss 125 C it converged. pulse_swallow alone failed the
same way at ff (and at tt with .temp -40, clock low); prescaler45 alone converged.
`.options rshunt=1e12` did not help; `rshunt=1e9` or `itl1=500` did (itl1 = 200 did not).

## Cause
Not settled. Every node has a gate or a keeper driving it, so it is not a node without a DC
path; direct Newton needs more than 200 iterations from the zero start through the
cross-coupled latches at -40 C (where the lvt devices leak very little and stack midpoints are
nearly undriven), and the fall-back gmin and source stepping then fail on the bistable loops.
The gray bench met the same (mon-gray-ff-op.md).

## Fix
Decks that hold the divider set `.options itl1=500` (bench/div.sp does; with it `op`
converges at ff -40 C with the clock high or low and rst high or low, and no `uic` is
needed). The loop deck must set it too if its operating point includes the divider.
