# pfdcp: seed 2 has no operating point at ss -40 C

## Seen
`MARGINS_OUT=build/xing MARGINS_CONFIG=build/xing/balro_xing.toml bash bench/crossings pfdcp`
(bench/pfdcp of 9745655, 2026-12-22 01:34..01:54 UTC, schematic). At ss -40 C, 0.665 V seed 1 ran
at all three points, and seed 2 at 0.48 vdd stopped in every deck the bench has for it (short,
guess, long and safe). Each time dynamic gmin, true gmin and source stepping failed, with singular
matrices at xforce.nsctp, xpfd.xffu.ns12 and the pump's inner nodes, then 'Transient op failed,
timestep too small; initial timepoint: trouble with node ref'. The bench stopped there, so
static_phase_error has no value at this crossing and seeds 3 to 20 were not run.

The other three crossings ran through with no rerun:

| crossing | static_pe_ps (worst seed) | slope | leakage | cpu_s |
|---|---|---|---|---|
| ff 125 C, 0.665 V | 6.27 (15) | 53.9 uA | 1.00 nA | 314 |
| ss 125 C, rfac 0.85, cfac 0.90 | 10.53 (5) | 49.5 uA | 0.43 nA | 370 |
| ff -40 C, rfac 1.15, cfac 1.10 | 6.09 (9) | 43.4 uA | 0.20 nA | 431 |

## Cause
This is the same failure as monfe's sign deck at this crossing (monfe-crossing-op.md). At -40 C
the lvt devices leak so little that nodes of the kit flops, the pump and the force switch are
almost undriven, and the matrix goes singular on the way to the operating point.

We reran seed 2's safe deck by hand with its transient cut to 0.3 ns
(build/xing/crossings/pfdcp-ss_cold/.../hand, 2026-12-22 02:13 UTC). As written it failed the
same way. With `.options rshunt=1e9` added, dynamic gmin stepping converged and the transient ran.

## Fix
Not made here, because bench/pfdcp belongs to another block. Its owner can add the 1 GOhm node
shunts to the decks, or only to a rerun after a failed operating point. On vctrl they draw about
0.3 nA, some 1.2 aC in a 4 ns cycle, which moves a zero by about 0.02 ps at a slope of 50 uA.
