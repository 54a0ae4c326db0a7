# pfdcp: the detector's slope spreads 5.85% at ff while the pump current spreads 1.47%

## Seen
CI run of c69a30e (2026-12-22, schematic, 20 Pelgrom seeds): pfdcp prints pfdcp_slope_sigma_pct
2.30 / 1.34 / 5.85 at tt / ss / ff. The slope is the net charge per cycle against the fb offset
(offsets 0, 2, -5, 5, -2 ps at 0.48 vdd), i.e. the detector-and-pump gain that the loop sees. The
model bench of the same run measures each seed's DC pump current at trim 8, 0.48 vdd
(bench/icp_seeds.sh, the same draws): 1.24 / 1.01 / 1.47% sigma.

Per seed at ff the slope over the DC current runs from 0.926 (seed 4) to 1.128 (seed 10), a
sigma of 5.43% about a mean of 1.007 (tt 1.81% about 1.025, ss 1.11% about 1.045). The ratio does
not follow the seed's DC up/down mismatch (seed 9: -5.2% and ratio 1.07; seed 3: -3.7% and 1.01;
seed 6: +3.4% and 0.96).

## Wider offsets
The two extreme seeds at ff with offsets 10, -20, 20, -10 ps in place of 2, -5, 5, -2 (a copy of
bench/pfdcp with only OFFS changed, `BALRO_PFDCP_SEEDS="4" / "10" signoff sim <config> pfdcp
--corner ff`, 2026-12-22 04:55..05:03 UTC; the copy's own fit refuses these offsets, so the line
was fitted by hand through the four charges printed at 0.48 vdd):

| seed | DC current (uA) | slope, 2..5 ps (uA) | slope, 10..20 ps (uA) |
|---|---|---|---|
| 4 | 66.34 | 61.40 | 66.2 |
| 10 | 67.86 | 76.53 | 69.1 |

Over 10 to 20 ps the slope follows the DC current within 2% for both, so the spread looked like
a feature of the charge curve within about 5 ps of zero.

## Cause
The spread was the bench's time resolution, not the circuit. The bench places a breakpoint every
4 ps in each rising-edge window. At ff the pump's switching moves some 0.75 to 0.87 fC per cycle
through vctrl in spikes of +105 / -90 uA lasting 3 to 5 ps, which cancel to a net charge of
0.1 to 0.4 fC. At a 4 ps grid each cycle's charge came out wrong by up to 0.05 fC, by an amount
that depends on where the switch edges fall on the grid, so on the offset and on each seed's
delays. Over the four cycles of the vmid fit that is several percent of the slope.

We ran the bench's own vmid decks of seeds 4 and 10 by hand with only the breakpoint spacing
changed (`BALRO_PFDCP_SEEDS="4 10" signoff sim signoff/balro.toml pfdcp --corner ff --out
build/icp/diag-ff`, 2026-12-22 06:27 UTC, then the decks in build/icp/hand, 06:30..06:52 UTC,
schematic, draws unchanged). Each column gives the spacing in every rising-edge window:

| seed | DC current | 4 ps (bench) | 2 ps | 1 ps | 0.5 ps |
|---|---|---|---|---|---|
| 4 | 66.34 uA | 61.40 uA | 69.18 uA | 68.30 uA | 68.34 uA |
| 10 | 67.86 uA | 76.53 uA | | 69.99 uA | |

At 1 ps the slopes between neighbouring cycles are 69.6, 67.8 and 67.9 uA for seed 4 and 70.9,
69.5 and 69.9 uA for seed 10, so the charge curve within +-5 ps of zero is straight within 3%,
and both seeds' slopes sit 3.0% over their DC currents. At 4 ps the same pairs read 67.5, 59.5,
59.0 and 68.6, 76.6, 84.0 uA. The cycle charges moved by -0.007..+0.033 fC (seed 4) and
-0.026..+0.054 fC (seed 10) between 4 and 1 ps. In seed 4 at 0.5 ps, up runs 34.1 to 74.0 ps and
dn 38.1 to 73.7 ps after the reference edge in the cycle at +5.0 ps, an overlap of 36 ps. Split by
time, the charge error of the 4 ps run falls wholly between 30 and 90 ps after the edge, where
the switch drives turn on and off, and none of it in the settling tail or at the reference
edge.

The switch drives themselves follow the offset alike in every seed. At 0.5 ps (the same decks,
06:38..07:36 UTC) the widths of upi and dni at mid-swing are:

| seed | offset (ps) | upi (ps) | dni (ps) | charge (fC) |
|---|---|---|---|---|
| 4 | -2.03 / 0.98 / 4.99 / 7.99 | 34.65 / 35.26 / 38.70 / 41.83 | 37.27 / 34.73 / 33.98 / 34.01 | -0.323 / -0.115 / 0.157 / 0.359 |
| 2 (median) | -3.34 / -0.33 / 3.68 / 6.69 | 35.13 / 35.51 / 38.22 / 41.31 | 38.66 / 35.91 / 34.43 / 34.37 | -0.380 / -0.175 / 0.099 / 0.303 |
| 10 | -2.63 / 0.38 / 4.39 / 7.39 | 35.10 / 35.51 / 38.40 / 41.50 | 37.79 / 35.05 / 33.76 / 33.73 | -0.315 / -0.105 / 0.174 / 0.382 |

The width difference grows by 1.042, 1.045 and 1.043 ps per ps of offset, which is why the
converged slopes sit about 3% over the DC currents in every seed, and it adds no spread.

So the two suspects of the brief were tested by run. Neither a current still settling at the
end of the pulse nor the steering edges change the small-signal gain of the converged circuit,
and no device draw shapes the curve. Tighter tolerances converge too (chgtol = 1e-16 with
trtol = 1 gives 68.30 and 70.02 uA, chgtol = 1e-17 68.40 and 70.20 uA), but they cost 1.5 times
the vmid deck's time points and nearly twice its CPU, against 1.17 times the points for the grid
below.

The spread is largest at ff because its switch edges are the fastest against the fixed 4 ps
grid. The bench's accuracy check (docs/notes/pfdcp-bench-time.md: 0.002 fC against the 1 ps run,
seed 1, tt) was made with the kit-fin detector, before the detector and the gating got three
times their fins (docs/notes/pfdcp-steering-gap.md) and sharper edges.

## Fix
In the vmid cycles that set the slope, bench/pfdcp now places the breakpoints 2 ps apart while
the pump switches (FINE_FROM..FINE_TO after the reference edge: 22..88 ps at ff, 30..110 ps at tt,
42..142 ps at ss, around the spikes of 0.5 ps runs of seed 4 at ff and seed 1 at tt and ss,
26..82, 35..105 and 46..137 ps). Elsewhere the grid is unchanged, the start cycles and the window ends included. At the
window ends the same error moves the zero by about 0.4 ps, and the static phase error rows keep
their margin with it. No block changed, so the detector's zero and the pump current at trim 8
are unchanged. The mean measured slope rises with the resolution, by 0.8, 0.5 and 2.3% at tt,
ss and ff (ff: 66.50 to 68.05 uA).

The 20 seeds' vmid decks at ff with a 1 ps grid everywhere (the base run's decks by hand,
06:51..07:02 UTC; seed 16's long-form deck stopped at 2.077 ns in this form, 19 seeds) give a
slope of 67.77 uA with a sigma of 1.63%, 65.52..69.99 uA, which the bench with the 2 ps grid
reproduces within 1% seed by seed.

## Runs
`signoff sim signoff/balro.toml pfdcp --corner C --out build/icp/pfdcp-C` (2026-12-22, 20 seeds,
schematic). The baseline is the same bench at HEAD (09bcb5c) run the same day, at ff by
`signoff sim signoff/balro.toml pfdcp --corner ff --out build/icp/base-ff` before the change and
at tt and ss through a copy of the configuration that names the HEAD bench
(build/icp/base/balro_head.toml, build/icp/head-C). CPU seconds are the bench's cpu_s on a
machine shared with other runs, so they move by tens of percent from run to run. The time points
(rows of the transients' pfdcp_sS_xX.txt files, over all seeds) are the steadier measure of cost.

| corner | bench | run (UTC) | pfdcp_slope_sigma_pct | slope mean, min..max (uA) | static_pe_ps | static_pe_3sigma_ps | cpu_s | time points |
|---|---|---|---|---|---|---|---|---|
| tt | HEAD | 07:11..07:21 | 2.30 | 54.32, 51.79..56.66 | 5.938 | 7.304 | 551 | 66200 |
| tt | 2 ps | 07:02..07:11 | 1.28 | 54.75, 53.33..56.05 | 5.889 | 7.271 | 560 | 73080 |
| ss | HEAD | 07:18..07:29 | 1.34 | 44.62, 43.37..45.64 | 6.196 | 8.122 | 680 | 88340 |
| ss | 2 ps | 07:07..07:18 | 1.00 | 44.83, 44.15..45.83 | 6.166 | 8.095 | 653 | 96880 |
| ff | HEAD | 06:27..06:40 | 5.85 | 66.50, 60.13..76.53 | 5.704 | 6.747 | 774 | 71369 |
| ff | 2 ps | 06:55..07:07 | 1.69 | 68.05, 66.01..70.26 | 5.777 | 6.672 | 711 | 77169 |

The HEAD runs repeat the slope sigmas of the CI run of c69a30e exactly. The rows
static_phase_error and static_pe_3sigma are met at every corner, with no dead zone and the same
leakage. The zeros moved by at most 0.2 ps seed by seed at tt, and the mean zero at vmid by
+0.17 ps at ff. The CPU seconds grew by 1.6% at tt and fell by 4% at ss and 8% at ff (the HEAD
run at ff had our hand decks beside it). The time points grew by 10.4, 9.7 and 8.1% at tt, ss
and ff, so on a quiet machine the bench may cost up to about 10% more. At ff four points of seeds 16 and 17 fell back to the long form's decks in both
benches (pfdcp_retries 4). The pump bench was not run, because no block changed.

The committed bench (comments edited after the runs above) at ff, `signoff sim
signoff/balro.toml pfdcp --corner ff --out build/icp/pfdcp-ff-commit` (07:32..07:44 UTC), prints
the same figures, cpu_s 644. At the crossing ss -40 C, `signoff sim signoff/balro.toml pfdcp
--corner ss --at temp=-40 --out build/icp/pfdcp-ss-m40` (07:32..07:51 UTC, beside it) reads
pfdcp_slope_sigma_pct 1.67 (42.42..45.14 uA), static_pe_ps 7.311 and static_pe_3sigma_ps 8.753
(the merged tree's run before the change, in signoff/pending: 7.37 and 8.77 ps), with seed 2 at
the window bottom through the deck with node shunts as before (pfdcp_reruns 1, pfdcp_retries 7).
That run's fine region is the ss one. The other crossings were not run.
