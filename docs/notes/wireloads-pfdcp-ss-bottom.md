# wireloads: static phase error at the window bottom grows with the wire loads (ss)

## Seen
`signoff sim signoff/balro.toml pfdcp --corner ss --at wlf=2 -j 1 --out
build/margins/wireloads/pfdcp-wlf2` on 8539ed2's bench (started 12:31 UTC beside the CI run, under
the configuration's old 45-minute limit, which it reached after 19 of its 20 seeds, so the row
reads 'not measured'). Zeros of those 19 seeds against the wlf = 1 run of the same bench's
blocks (build/margins/wireloads/pfdcp-wlf1, CI-equivalent, 9.55 ps worst), in ps:

| vctrl | wlf = 1: mean, worst abs | wlf = 2: mean, worst abs |
|---|---|---|
| 0.28 vdd | -5.20, 9.55 | -8.66, 14.18 (seed 15) |
| 0.48 vdd | -0.39, 5.73 | -1.17, 8.23 |
| 0.68 vdd | 1.29, 6.92 | 0.57, 9.00 |

With every wire load doubled, static_phase_error at ss would read 14.18 ps against its 12 ps.
The move is mostly systematic (the mean at the window bottom moves by -3.5 ps; the seeds'
spread about the same), and largest at the window bottom.

## Cause (not found; a reading of the netlist, no run yet)
A systematic shift that scales with the wire loads points at charge on a wired node that the
pump steers between vctrl and vdump: each switching moves the node by the dump buffer's offset
(vdump about 9 mV below vctrl in the window's middle at ff; not measured at the ss bottom) and
shares the node's charge with vctrl. Extrapolated to no wire load, the window bottom's mean would
be near -1.7 ps. Next: the dump buffer's offset at 0.28 vdd, ss, and the charge per cycle with
the switch nodes' wire loads alone doubled.

## Fix
None yet: listed under `wireloads` in signoff/pending with this figure.

## Later (2026-12-22)
Found by doubling one group's wire loads at a time: upb and dnb, driven by 1-fin gates, left
both steering switches off for a few ps at the window bottom, so dn lost charge that up kept
(docs/notes/pfdcp-steering-gap.md). With the detector and the pump's gating resized, pfdcp at
ss with wlf = 2 read 8.03 ps (static_pe_3sigma 11.53 ps) over 20 seeds.
