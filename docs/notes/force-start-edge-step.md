# force: the transient stopped on the start-up edge at ff with the passives slow

## Seen
`MARGINS_OUT=build/margins bash bench/crossings force` on 09bcb5c (2026-12-22 06:28..06:31 UTC,
schematic). At ff, -40 C, 0.735 V with rfac 1.15 and cfac 1.10 the run was void: ngspice stopped
with 'Timestep too small; time = 5.014e-09, timestep = 2.5e-23: trouble with node "vhi2"', so
settle_cycles had no value. The static figures had printed (r_switch_ohm 386.2, leak_na 0.1005).
The other three crossings ran through with the figures of the table below. The same crossing had
run through at 01:06 UTC, before bias_gen's resize (5c32554).

## Cause
The transient's step cap of 20 ps (1880f55) is too coarse for the enable edge of the second
bias_gen, Xbs, whose en rises at 5 ns in 20 ps through 1 kOhm. The edge couples through the 96-fin
foot switch, so nfoot rises to 0.80 V (66 mV over vdd) and x and t fall 28 mV under vss. After a
step of 8 ps across the edge, Newton no longer converges at any step size. This is a failure of
the simulation, not of the block.

We checked this on a probe deck that holds Xbs alone with the bench's enable drive and load, and a
global wire load on each of its three taps (build/margins/hand/force-ff_slowrc/probe.sp, 60 ns,
06:35..06:50 UTC). The probe was run at FF, SS and TT, at ten temperatures from -40 to 125 C and
at cfac 0.9, 1.0 and 1.1:

| step cap | points where ngspice stopped (timestep too small) |
|---|---|
| 20 ps | 29 of 90 |
| 10 ps | 29 of 90 |
| 5 ps | 0 of 90 |
| 1 ps | 0 of 30 (FF only) |

The bias_gen before 5c32554 aborted at 9 of the 30 FF points with 20 ps, so the resize only moved
the points that fail. At a failing point, gear integration and itl4 = 200 did not help. Driving en
with no series resistor still left 14 of 90 points stopped, so this is not trap ringing on a stiff
RC node.
Node shunts (`.options rshunt=1e9`, as in the elsamp deck) were not tried, because at 0.35 V they
would add about 0.35 nA a node to a leakage that reads 0.03 nA.

## Fix
bench/force.sp caps the transient's step at 5 ps. The bench now takes 223..242 CPU s a crossing
on this machine, against 207 s wall for all four at 20 ps (06:28..06:31 UTC).

## Runs (schematic, bench/force.sp with the 5 ps cap)
`XING_ONLY=CROSSING MARGINS_OUT=build/margins/xf-CROSSING bash bench/crossings force`, one process
a crossing, 2026-12-22 07:09..07:18 UTC, on 09bcb5c with this change. The table was then written
with `XING_RUN=0 MARGINS_OUT=build/margins` into build/margins/crossings/crossings.md.

| crossing | settle_cycles | r_switch_ohm | leak_na | iref_ua | t_start_ns | CPU s |
|---|---|---|---|---|---|---|
| ss, -40 C, 0.665 V | 110 | 920.6 | 0.0348 | 11.28 | 2.31 | 230 |
| ff, 125 C, 0.665 V | 62 | 494.9 | 0.914 | 15.57 | 18.29 | 223 |
| ss, 125 C, rfac 0.85, cfac 0.90 | 74 | 840.4 | 0.497 | 15.22 | 17.26 | 226 |
| ff, -40 C, rfac 1.15, cfac 1.10 | 90 | 386.2 | 0.1005 | 12.63 | 1.51 | 242 |

Every figure is inside its design target (120 cycles, 1 kOhm, 5 nA). The three crossings that had
run at 20 ps read the same settle, resistance and leakage at 5 ps.

At the three corners, with
`signoff sim signoff/balro.toml force --corner tt,ss,ff -j 1 --out build/margins/force-corners`
(2026-12-22 07:14..07:26 UTC, 698 CPU s for the three, schematic), every run read in full:

| corner | settle_cycles | r_switch_ohm | leak_na | iref_ua | t_start_ns |
|---|---|---|---|---|---|
| tt | 81 | 584.6 | 0.0624 | 13.82 | 7.87 |
| ss | 107 | 838.4 | 0.502 | 11.36 | 16.61 |
| ff | 58 | 386.8 | 0.1006 | 17.09 | 1.67 |
