# gray bench: no operating point at ff, -40 C

## Seen
`signoff sim signoff/balro.toml gray --corner ff` (deck without `uic`) stopped at the first
transient: "Transient op failed, timestep too small ... trouble with node xick.n_m0_d"; dynamic
gmin, true gmin and source stepping all failed. The same deck ran at tt and ss. Operating-point
probes of the ff deck (copies in the mon run folder, `op` only): without the counter it
converges; with it it fails, also with the bench's load inverters removed, with `.nodeset` on
rst/ck/ckb, gmin = 1e-10, rshunt = 1e12 or KLU; the same deck at `.temp 25` converges.

## Cause
Not settled. At -40 C the lvt devices leak very little; the counter's stack midpoints (NAND, NOR,
XOR series nodes) and its static latches are then close to floating or bistable at DC, and
Newton does not find the point. Nothing in the transient points to a circuit fault: the flops
are set by rst before the first counted edge.

## Fix (taken)
The bench's transient starts from zero with `uic`, rst high from t = 0, so the reset defines the
state in the first nanosecond. ff with `uic`, 4.5 GHz only (a copy of the signoff deck): 0 wrong
steps, 45 crossings of 45. tt and ss figures in the report came from the deck before `uic`.

## With the ripple counter (103 transistors)
A probe deck with the counter, the kit INVx2 clock driver and capacitive loads (no load
inverters, no ammeter) finds its operating point at ff, -40 C, tt and ss: reset defines every latch.
The gray bench's deck without `uic` still fails at ff, -40 C ("Transient op failed, timestep too
small ... trouble with node xick.n_m0_d"); `op` alone on that deck converges once either the five
load inverters or the ammeter Vmc is removed, and does not with `.nodeset` on clk or on the load
inverters' outputs. The bench keeps `uic`.
