# div: no operating point at -40 C (tt, ss) without node shunts

## Seen
The TSPC prescaler45 (with keepers on every node it would leave floating) behind a copy of
out_buffer and in front of pulse_swallow, with ck held at 0 or vdd and rst at 0 or vdd (`op`,
itl1=500 itl4=50): the operating point converged at tt 25 C, ff -40 C, ff 125 C and ss 125 C,
and failed at tt -40 C and ss -40 C ('Dynamic gmin stepping failed', 'source stepping failed',
then 'trouble with node xtap.n1', NaN at a pulse_swallow flop's inner node).
The same deck with the first cut's static jam-latch prescaler failed the same way, and so did
out_buffer alone driven by a DC source (no divider at all). With `.options rshunt=1e9` all of
them converged at tt -40 C and ss -40 C, with the clock stopped high or low and rst high or low.
Runs: own folder build/div/scratch (op.body, op2..op6.body; header: the corner's model file,
`.temp`, the corner params), `ngspice -b`, 2026-12-21 04:20 UTC.
The sweep deck at tt 25 C without the monitor counter on pck also failed its transient
operating point ('trouble with node xdut.xpre.ckb'); with rshunt=1e9 it ran.

## Cause
Not the prescaler: a plain inverter pair of the kit fails too. At -40 C the low-threshold
devices leak so little that the stack and latch nodes have almost no conductance at a guess far
from the solution; gmin and source stepping then fail on the latch loops
(docs/notes/div-op-itl1.md, ring-osc-bench-start.md met the same).

## Fix
Both div decks (bench/div's ring deck and bench/div.sp) set `.options rshunt=1e9`, as the osc
bench and the loop decks do; 1 GOhm leaks at most 0.7 nA a node. The prescaler itself needs no
shunt: every node has a keeper or a driver, and it holds its state with the clock stopped.
