# margins: the force bench did not finish at ss -40 C within 30 minutes

## Seen
`make crossings` (crossing ss_cold), that is
`signoff sim signoff/balro.toml force --corner ss --at temp=-40 -j 1 --out build/xing/crossings/force-ss_cold`,
started 2026-12-21 05:18 UTC at nice 19 beside a CI run: signoff stopped it with "ngspice had not
finished after 30 minutes". The static parts had printed, and the transient never ended, so
settle_cycles had no value at this crossing. At tt the same bench took about 15 minutes (run of
2026-12-20 22:09..22:24 UTC).

## Cause
The transient capped its step at 1 ps over t_up and two windows of 600 ns, so it took 1.22 million
time points at every corner. Nothing at ss -40 C made a point dearer. We ran the bench's deck by
hand at ss -40 C with a 5 ps cap and `rusage` (build/xing/crossings/force-ss_cold/.../hand/s5.sp,
2026-12-22 01:07 UTC): 244,026 points, none rejected, 2.0 Newton iterations a point and 0.53 ms a
point. The same rate gives about 650 s for the 1 ps deck on one core of this machine, and beside
CI at nice 19 the run went past 30 minutes.

## Fix
The transient's step is capped at 20 ps, as in the model bench's force run. The settle's tail has a
time constant of some 86 ns. The 5 ps and 20 ps decks read the same settle at ss -40 C (437.744 and
437.745 ns up, 389.207 ns down, tau 86.137 ns, start-up 2.708 ns).
The 20 ps cap later stopped the start-up check at ff with the passives slow, so the cap is now
5 ps (force-start-edge-step.md).

## Runs (schematic, bench/force.sp with the 20 ps cap)
`MARGINS_OUT=build/xing MARGINS_CONFIG=build/xing/balro_xing.toml XING_ONLY=... bash bench/crossings
force`, 2026-12-22 01:06..01:10 UTC, folders build/xing/crossings/force-CROSSING:

| crossing | settle_cycles | r_switch_ohm | leak_na |
|---|---|---|---|
| ss -40 C, 0.665 V | 110 | 920.6 | 0.035 |
| ff 125 C, 0.665 V | 62 | 494.9 | 0.914 |
| ss 125 C, rfac 0.85, cfac 0.90 | 74 | 840.4 | 0.497 |
| ff -40 C, rfac 1.15, cfac 1.10 | 90 | 386.2 | 0.101 |

The run took 38 s at ss -40 C and 101 s for the other three together.

Each is inside its design target (120 cycles, 1 kOhm, 5 nA). At ss -40 C the force path leaves 10
cycles of the sequencer's 120.
