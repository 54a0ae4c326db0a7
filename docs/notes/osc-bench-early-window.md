# osc: the osc bench read band 0's top 2.6% above the running ring

## Seen
Design review M6: the model's ring table read band 0's top 2.3..2.7% below the osc and tuning
benches at every corner (ss 8.179 against 8.410 GHz, tt 12.22 against 12.54, ff 17.88 against
18.31), while band 15's bottom agreed to 0.1%. The osc bench measures each point over rising
edges 2 to 5 of out, 0.2 to 0.6 ns after the ring starts from its operating point.

## Cause
The bank's floating plates. In the operating point every off bit's bottom plate sits at 0 V, so
its capacitor starts out holding its stage node's level, which is 0 in stages 1 and 3 and the
whole of vdd in stage 2, whose node starts high. Stage 2's plates then swing far below ground and
discharge through their switches over the first nanoseconds, and the ring runs fast meanwhile.
The first version of this note blamed the ring's own start, because the plates moved the
frequency by only 0.02% from 10 ns on. With the plates started at their running level the same
ring is flat from its first period.

Hand decks made from the osc bench's deck at ss 125 C (band 0, vctrl 0.68 vdd through 1 kOhm
onto C2, 0.8 ps step, run by hand with the start-up file of the osc run below on 2026-12-22
between 00:49 and 00:55 UTC), the frequency of out over single periods, in GHz:

| plates at t = 0, out - x in stages 1, 3 / stage 2 | first period | 0.45 ns | 0.95 ns | 1.9 ns | 10.9 ns |
|---|---|---|---|---|---|
| 0 / vdd (the operating point, the old bench) | 8.867 | 8.320 | 8.237 | 8.209 | 8.194 |
| 0.12 / 0.15 vdd | 8.200 | 8.197 | 8.196 | 8.196 | 8.195 |
| 0.06 / 0.06 vdd | 8.196 | 8.194 | 8.192 | | |
| 0.20 / 0.20 vdd | 8.213 | 8.209 | 8.206 | | |

The plates' running level there is about 0.13..0.14 vdd. Started 0.045 V below it the ring read
0.04% slow, and started 0.045 V above it 0.12..0.15% fast, so one start for every corner,
temperature and band is enough.
At ff -40 C (the same deck, 0.37 ps step) the plates hardly leak. Started at the operating point,
stage 2's plates still held 0.23 V at 1.3 ns and the ring read 18.03 GHz at 0.45 ns. Started at
0.12 / 0.15 vdd it read 17.982 GHz at 0.45 ns and 17.980 GHz at 2.7 ns.

The rest of the gap was the step of the model's table. Under the law of measure-ring-step.md
(slow by 3.8 (h f)^2), 2.8 ps reads band 0's top 0.44% slow at tt (12.2 GHz) and 2.0 ps reads
it 0.49% slow at ff (17.9 GHz), while the osc bench's step (a 150th of the period) costs 0.02%.

## Fix
- bench/osc.sp and bench/tuning.sp start every off plate with .ic at out - x = 0.12 vdd in
  stages 1 and 3 and 0.15 vdd in stage 2 (params plate_low and plate_high). These are the
  fractions that the model bench's short form already used, taken from bench/loop's fits. The
  figures keep their names, and nothing else in either deck changed.
- The model bench's ring table (bench/measure.sh, short form) gives every band at least 36 steps
  a cycle at its top. A band that would get fewer at RING_STEP runs with a step of 1/(36 f), so no
  table point reads more than 0.3% slow. The top is taken from the band measured before it, and
  for band 0 from a 1.2 ns probe at the grid's top. Bands 0, 1 and 2 ran at 2.27, 2.27 and
  2.64 ps at tt and at 1.55, 1.54 and 1.77 ps at ff. Every other band, and every band at ss,
  kept 2.8 ps (2.0 ps at ff), and so did the lock bands for N = 16..28.
- The long form, which bench/loop uses, is unchanged. Its first point is read 4.5..8 ns after
  the start and it keeps 2.8 ps in every band, so its fast bands' tops still read up to 0.5% slow.

The duty figures of the osc bench moved with the window, because they are read in the same
early periods. At tt 25 C duty_err_lo_pct went from 1.56 to 0.07 and duty_err_hi_pct from 1.12
to 0.53.

## Agreement
The osc bench against the model bench's table at each corner's own temperature, in GHz, with
the model's difference. Both are schematic runs from the runs below.

| corner | band 0, 0.28 vdd | band 0, 0.68 vdd | band 15, 0.28 vdd | band 15, 0.68 vdd |
|---|---|---|---|---|
| tt 25 C | 9.1919 / 9.1739 (-0.20%) | 12.276 / 12.237 (-0.32%) | 2.2803 / 2.2799 (-0.02%) | 3.0924 / 3.0913 (-0.04%) |
| ss 125 C | 6.0117 / 6.0042 (-0.13%) | 8.1986 / 8.1802 (-0.22%) | 1.4021 / 1.4019 (-0.01%) | 1.9392 / 1.9389 (-0.02%) |
| ff -40 C | 13.632 / 13.602 (-0.22%) | 17.973 / 17.922 (-0.28%) | 3.6803 / 3.6795 (-0.02%) | 4.9410 / 4.9387 (-0.05%) |

What is left in band 0 is mostly the table's step error (0.15..0.3% by the law above). The
tuning bench at ss 125 C, with the same start, read band 0 at 6.0121 and 8.2002 GHz and band 15
at 1.4021 and 1.9392 GHz at the window's ends, within 0.02% of the osc bench.

The model's figures did not move. bw_min_mhz, bw_max_mhz, peaking_db, cold_lock_us,
force_settle_cycles and the monitor figures at tt, ss and ff, and jitter_ps at ss, are the same
to the printed digits as before the change (the run "before, model, tt" below, and the short
form's figures in model-bench-cost.md at ss and ff).

Before the change the same gap at tt was -2.49% at band 0's top (osc 12.529, model 12.216 GHz),
and the model's band 0 moved by +0.10% at the bottom and +0.17% at the top with the finer step.
Bands 3..15 at tt read the same to seven digits before and after.

## Range rows
fmin_ghz, fmax_ghz and overlap_min_pct of the osc bench at the six corner and temperature pairs
of CI. Before: the README's figures from the CI run of 29d4a37. After: the runs below.

| corner, temperature | fmin (GHz) before, after | fmax (GHz) before, after | overlap (%) before, after |
|---|---|---|---|
| tt -40 C | 2.475, 2.4746 | 13.40, 13.168 | 44.0, 45.95 |
| tt 125 C | 2.098, 2.0976 | 11.67, 11.396 | 51.9, 53.91 |
| ss -40 C | 1.640, 1.6403 | 9.504, 9.3374 | 36.5, 38.65 |
| ss 125 C | 1.402, 1.4021 | 8.409, 8.1986 | 46.9, 49.29 |
| ff -40 C | 3.680, 3.6803 | 18.28, 17.973 | 51.4, 53.02 |
| ff 125 C | 3.092, 3.0923 | 15.70, 15.362 | 57.1, 58.87 |

Every row is met at every pair. range_high's least margin is now 8.199 GHz against 7.0 (ss
125 C). Every operating point converged, ss -40 C included.

The planted fault tests/faults/bank_bit3_1x.patch still applies with patch -p1 to a copy of the
tree (build/ring/fault) and still fails band_overlap. At tt 125 C the osc bench there gave
overlap_min_pct = -100 (a pair out of order), with fmin 3.316 and fmax 11.71 GHz.

## Cost
The osc bench runs the same transients as before, and its operating points hold up to twelve
more nodes. CPU seconds are user + sys of the whole signoff sim command on the shared machine
(load 5 to 7 on 8 cores) and scatter by 10% and more between runs. Two pairs of runs at tt, each
back to back, put the osc bench 6..9% higher, about 30 CPU s over CI's seven osc runs. The model
bench adds one 1.2 ns probe and runs bands 0..2 at tt and ff with a finer step, which adds 3.9%
(tt) and 5.6% (ff) to the ring table's time points (332 and 310 ns of transient). Its ring table
took 220 s at tt before and after.

| bench, corner | before | after |
|---|---|---|
| osc, tt 25 C | 136.8 | 149.0 |
| osc, tt 25 C, again back to back | 125.3 | 133.1 |
| osc, ss 125 C | 230.6 | 189.3 |
| model, tt | 393.6 (cpu_s 392; ring table 220 s wall) | 374.2 (ring table 220 s wall) |

## Runs
Every run is `signoff sim CONFIG BENCH --corner C [--at temp=T]` from /work/wt/ring on
2026-12-22, schematic blocks. CONFIG is build/ring/balro_ring.toml (a copy of signoff/balro.toml
that runs the work tree's benches), for "before" build/ring/balro_base.toml, whose osc and model
benches run bench/osc.sp and bench/measure.sh of 9745655 from build/ring/base, and for the fault
build/ring/balro_fault.toml, whose cells come from the patched copy.

| run | bench, corner | start (UTC) | CPU s |
|---|---|---|---|
| before | osc, ss 125 C | 00:45 | 230.6 |
| after | osc, ss 125 C | 00:54 | 189.3 |
| after | model, ss | 00:57 | 530.2 |
| after | model, tt | 01:07 | 374.2 |
| after | model, ff | 01:15 | 493.3 |
| after | osc, tt 25 C | 01:24 | 149.0 |
| after | osc, ff -40 C | 01:27 | 127.1 |
| before | osc, tt 25 C | 01:30 | 136.8 |
| before | model, tt | 01:33 | 393.6 |
| after | osc, tt -40 C | 01:40 | 170.9 |
| after | osc, tt 125 C | 01:43 | 152.4 |
| after | osc, ss -40 C | 01:46 | 170.9 |
| after | osc, ff 125 C | 01:49 | 122.9 |
| fault bank_bit3_1x, build/ring/balro_fault.toml | osc, tt 125 C | 01:53 | 135.0 |
| after | tuning, ss 125 C | 01:56 | 887.2 |
| after, timing | osc, tt 25 C | 02:12 | 133.1 |
| before, timing | osc, tt 25 C | 02:14 | 125.3 |
