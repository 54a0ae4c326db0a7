# elsamp: no operating point at ss -40 C

## Seen
`MARGINS_OUT=build/xing MARGINS_CONFIG=build/xing/balro_xing.toml bash bench/crossings elsamp gray`
(bench/el_sampler.sp of 9745655, 2026-12-22 02:16 UTC, schematic). At ss -40 C, 0.665 V every
transient of the elsamp deck stopped at its operating point. Gmin and source stepping failed, then
'Transient op failed, timestep too small; initial timepoint: trouble with node xir.n_m0_d', a node
of the kit INVx2 that drives ref. The run is void, so its printed el_offset_ps of -9.98 ps comes
from no transient. The earlier run at this crossing (README table, 04:11..04:47 UTC on
2026-12-21) converged, before el_sampler's stack nodes got their wire loads.

The other crossings ran: sign errors 0 at all three, el_offset_ps -0.45 ps (ff 125 C, 0.665 V),
-0.41 ps (ss, passives fast) and -0.14 ps (ff, passives slow). The gray bench read no count error
at any of the four.

## Cause
We take it for the -40 C failure of kit cells met by the div, osc, monfe and pfdcp decks
(div-cold-op.md, monfe-crossing-op.md), because the deck has no node shunts and 1 GOhm shunts cure
it. We did not check whether the stack-node loads added to el_sampler since the earlier run play a
part.

## Fix
bench/el_sampler.sp now has `.options rshunt=1e9` (not run again at the crossing before this
note). With `.options rshunt=1e9`
added to a copy of the run's deck (build/xing/crossings/elsamp-ss_cold/.../hand/rs.sp, 02:43 UTC)
the whole deck ran at ss -40 C with sign_errors 0, sign_errors_5ps 0, el_offset_ps -0.25 and
el_power_uw 0.66. blocks/el_sampler.sp needs no change for it.
