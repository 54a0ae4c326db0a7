# pfdcp: the static phase error's spread over the seeds (design review M9)

## Seen
static_phase_error held its 12 ps only as the worst of the 20 drawn seeds. With abs(mean) +
3 sigma of each window point's 20 zeros as the figure (static_pe_3sigma_ps, row
static_pe_3sigma), the baseline at ss read 14.86 ps at 0.28 vdd (table in
docs/notes/pfdcp-steering-gap.md).

We split the spread by setting one group's draws to zero in the same seeds (seeds 1 to 10,
0.28 vdd, ss, the baseline run's draws, the bench's end-point deck by hand in build/spe/hand,
2026-12-22 01:02 to 01:05 UTC, schematic). A group whose draws are zeroed leaves the others'
spread:

| draws set to zero | mean | sigma |
|---|---|---|
| none | -4.89 ps | 3.73 ps |
| the pfd's | -4.51 ps | 3.29 ps |
| the pump's | -6.18 ps | 3.79 ps |
| the pfd's and the pump's (seeds 1 to 6) | -5.87 ps | 0.09 ps |
| every block's, the bench's own devices kept (seeds 1 to 6) | -5.74 ps | 0.23 ps |

Neither block alone carried the spread: the slow gating edges (docs/notes/pfdcp-steering-gap.md)
turned each small threshold offset of the detector and of the pump's gating gates into a
difference of the up and dn widths.

## Cause
The detector's flops and output stages and the pump's NAND and NOR gates had 1 to 3 fins at
20 nm (sigma(Vt) 12 to 21 mV), and their delays set the up and dn widths one for one. The
servo and dump amplifiers' 4-fin pairs at 80 nm (5.3 mV sigma) came next.

## Fix
- pfd: every device at three times the kit cell's fins, the reset NAND at 3/3
  (docs/notes/pfd-overlap-upsized.md).
- pump: enable gating at 9 fins a device; servo and dump amplifiers with 8-fin pairs at 160 nm
  and 8-fin mirror loads at 320 nm (area four times, 2.7 mV sigma); servo tails at 4 units
  (docs/notes/pump-servo-tails.md).

## Still open
On the hand decks with these sizes (draws scaled by the area law, seeds 1 to 10 at 0.28 vdd,
ss, 01:38 to 02:09 UTC) the sigma is 2.85 ps. With the pump's draws zeroed it is 1.52 ps, with
the pfd's 2.75 ps. Within the pump the source array and its replica weigh most (2.01 ps left
with theirs zeroed), then the sink array and its replica (2.39 ps), while the reference and the
tails' bias weigh nothing (2.85 ps). That is more than their current mismatch times the overlap
(about 1% of Icp, 0.6 ps), so the arrays' draws also act through the switching. Four times the
arrays' area (twice the fins and the length, tails and bias scaled with them) left the sigma
at 2.79 ps and moved the mean by -1.3 ps, so it was not taken. We have not found this path.

## Runs
`signoff sim build/spe/balro_spe.toml pfdcp --corner C` (2026-12-22, build/signoff/
balro_spe.sim.pfdcp/spec/pfdcp, 20 seeds, short form, schematic):

| corner | start (UTC) | static_pe_ps | mean at 0.28 / 0.48 / 0.68 vdd | sigma at 0.28 / 0.48 / 0.68 vdd | static_pe_3sigma_ps | cpu_s |
|---|---|---|---|---|---|---|
| ss, before | 00:46 | 9.55 | -5.22 / -0.41 / +1.32 | 3.21 / 3.33 / 3.86 | 14.86 | 465 |
| tt | 01:43 | 6.70 | +0.12 / +1.71 / +1.47 | 2.37 / 2.10 / 2.33 | 8.47 | 314 |
| ss | 01:24 | 7.02 | -1.86 / +1.25 / +0.82 | 2.40 / 2.37 / 2.81 | 9.25 | 354 |
| ff | 01:55 | 6.70 | +0.20 / +1.60 / +1.27 | 2.15 / 1.83 / 2.24 | 7.98 | 390 |
| ss, wlf = 2 | 01:30 | 8.03 | -3.42 / +0.56 / +0.28 | 2.70 / 2.62 / 3.06 | 11.53 | 363 |

No corner has a dead zone. The slope is 42.6, 35.5 and 51.9 uA at tt, ss and ff, and the leakage
at 125 C 0.56, 0.49 and 0.64 nA. At ff, seed 7 at 0.48 vdd had no transient operating point in any of the
bench's decks (singular matrix in the dn flop). The rerun's first guess now also starts the
detector in its idle state (both flops reset), and seed 7 converges with it. The CPU seconds
were read beside five other helpers' runs.

With the doubled wire loads the window bottom's mean moves by -1.6 ps (was -3.5 ps), and
static_pe_3sigma keeps only 0.5 ps of margin there.

The pump bench (`signoff sim build/spe/balro_spe.toml pump --corner C`, 02:02 to 02:05 UTC,
schematic) and the pfd bench (`... pfd --corner C`, 02:05 to 02:07 UTC):

| corner | mismatch_pct_max | Icp at trim 0 / 8 / 15 | leak_na | power_mw | pfd_reset_ps (before) | pfd_zero_ps |
|---|---|---|---|---|---|---|
| tt | 0.22 | 21.4 / 42.7 / 61.2 uA | 0.034 | 0.069 | 45.98 (47.7) | 1.01 |
| ss | 1.39 | 21.3 / 42.2 / 60.3 uA | 0.224 | 0.064 | 60.71 (66.7) | 0.23 |
| ff | 0.12 | 21.6 / 43.1 / 61.8 uA | 0.060 | 0.076 | 36.35 (35.6) | 1.13 |
| ff, 125 C, 0.665 V | 1.70 | 21.7 / 42.9 / 61.4 uA | 0.088 | 0.069 | | |

Icp at trim 8 is the mean of iup_ua_mid and idn_ua_mid.

The whole loop at ss (`signoff sim build/spe/balro_spe.toml loop --corner ss`, 02:10 to
02:39 UTC, schematic, band 0, trim 12) reads lock_pe_ps 7.87, spur_dbc -61.1, agree_settle_pct
8.68, agree_peak_pct 6.81, power_mw 2.149 and det_zero_ps 0.39. The run of 92315fc read 9.58,
-61.0, 1.82, 6.35, 2.14 and -1.79. Its cpu_s was 1414 beside the other helpers' runs.

The model bench at ss (`signoff sim build/spe/balro_spe.toml model --corner ss`, 02:39 to
02:53 UTC, schematic) meets every row: bandwidth 10.89 to 12.38 MHz, peaking 1.30 dB, cold
start 4.33 us, jitter 1.49 ps, monitor rows, force_settle 109 cycles, area 4070 um2.
The monitor front end at ss (`signoff sim build/spe/balro_spe.toml monfe --corner ss`, 02:53 to
03:01 UTC, schematic), whose reference and fb nets carry the pfd, reads count_errors 0 and
sign_errors 0 (skew of the two paths -6.55 ps).
