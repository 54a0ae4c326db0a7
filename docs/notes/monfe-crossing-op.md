# monfe: no operating point at two crossings

## Seen
`make crossings` with XING_BENCHES = monfe on 07c9ebd (MARGINS_OUT=build/xing, 2026-12-21
20:44..20:47 UTC; table build/xing/crossings/crossings.md):
- ss -40 C (0.665 V): the count part ran, and the sign deck (el_sampler fed through ref_buffer and
  the fb driver copy, the PFD beside it) stopped at its operating point: dynamic and true gmin
  stepping and source stepping failed, 'singular matrix: check node xpfd.xffu.a57', then
  'Timestep too small; initial timepoint: trouble with node ref'.
- ff 125 C, 0.665 V: the count deck (the ring at band 0, window top, the whole divider, the Gray
  counter) stopped at its operating point, 'trouble with node xvco.vbn' (ring_bias's follower).
- With rfac and cfac at the ends opposite to the process both decks ran: count and sign errors 0.

## Cause
Not found. Both are operating-point failures of decks that converge at the three corners; the div
bench met the same kind at ff 125 C, 0.665 V and runs such a deck again from 0 V
(docs/notes/div-op-itl1.md), and the osc bench gives vbn a first guess (.nodeset).

## Fix
Not made yet (issue 15: every bench at every crossing, each block working). The rows stand
unmeasured at these two crossings in the pending row `crossings`.
