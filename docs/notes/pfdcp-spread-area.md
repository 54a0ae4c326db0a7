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

On the hand decks with these sizes (draws scaled by the area law) the pump's current sources
are the largest share left: seeds 1 to 10 at 0.28 vdd, ss, give sigma 2.85 ps, and 1.75 ps
with the current sources' draws zeroed (2.75 ps with the pfd's zeroed, 1.52 ps with the
pump's). Four times the current sources' area (twice the fins and the length) left the sigma
at 2.79 ps and moved the mean by -1.3 ps, so it was not taken.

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

No dead zone at any corner; slope 42.6 / 35.5 / 51.9 uA (tt / ss / ff), leakage at 125 C 0.56,
0.49 and 0.64 nA. At ff, seed 7 at 0.48 vdd had no transient operating point in any of the
bench's decks (singular matrix in the dn flop); the rerun's first guess now also starts the
detector in its idle state (both flops reset), and seed 7 converges with it. The CPU seconds
were read beside five other helpers' runs.

With the doubled wire loads the window bottom's mean moves by -1.6 ps (was -3.5 ps), and
static_pe_3sigma keeps only 0.5 ps of margin there.
