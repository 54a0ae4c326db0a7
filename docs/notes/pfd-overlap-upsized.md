# pfd: three times the fins shortened the reset overlap and moved the zero

## Seen
With every pfd device at three times its fins (reset NAND 12/12), the pfdcp bench read
static_pe_3sigma_ps = 9.22 at tt with the mean zero positive at every point (+2.49, +2.94,
+3.70 ps at 0.28, 0.48, 0.68 vdd; `signoff sim build/spe/balro_spe.toml pfdcp --corner tt`,
2026-12-22 01:14 UTC, schematic). At ss the means were -0.11, +2.54, +3.64 ps
(static_pe_3sigma_ps = 10.31, 01:01 UTC). Before the change the tt means were near zero.

On the end-point deck by hand (seed 1's deck, tt, every draw zero, build/spe/hand, 01:16 to
01:21 UTC, schematic) the pfd alone at three times its fins moved the zero by +2.56 ps at
0.28 vdd and +2.24 ps at 0.68 vdd. The pulse widths of up and dn stayed equal to 0.2 ps, but
the overlap (dn's width in the +2.5 ps cycle) fell from 46.7 to 36.8 ps.

| reset NAND (fins) | overlap, tt | zero at 0.28 / 0.68 vdd, tt | overlap, ss | zero at 0.28 / 0.68 vdd, ss |
|---|---|---|---|---|
| kit-fin pfd, 4/4 | 46.7 ps | -1.91 / -0.02 ps | 66.4 ps | -5.87 / +0.06 ps |
| 12/12 | 36.8 ps | +2.02 / +3.03 ps | | -0.80 / +2.80 ps |
| 4/4 | 42.2 ps | -0.32 / +1.42 ps | 56.9 ps | -3.11 / +1.09 ps |
| 3/3 | 45.0 ps | -0.71 / +1.19 ps | 60.4 ps | -3.47 / +0.98 ps |
| 2/2 | 50.4 ps | -1.00 / +0.95 ps | | |

The pump in these decks has the new gating and amplifier sizes but the servo's old tails.

## Cause
The flops' fixed wire loads became a smaller share, and a 12/12 NAND drove the reset inputs
fast, so the reset loop ran faster. The zero follows the overlap, not a skew of up against dn.
We did not split it further. The likely reading is that in a shorter pulse the pump's switches
spend a larger part of it turning on and off, and the two sides do not settle alike.

## Fix
The reset NAND is 3/3 fins. The overlap is then within 7% of the kit-fin detector's at tt
and 9% at ss, and the mean zeros fall back near zero. The NAND's mismatch acts on both flops
together, so it adds little spread. The pfd bench's pfd_reset_ps is in
docs/notes/pfdcp-spread-area.md.
