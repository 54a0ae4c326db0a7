# pfdcp: the kit flops' mismatch alone gives 10.5 ps of static phase error (seed 20, tt)

## Seen
bench/pfdcp at tt, seed 20 (`BALRO_PFDCP_SEEDS="8 ... 20" signoff sim build/pfdcp/balro.toml
pfdcp --corner tt`, 2026-12-21 04:38 UTC, build/pfdcp/keep2_tt/pfdcp_zeros.txt): zeros of +13.1,
+12.3 and +15.9 ps at 0.48, 0.28 and 0.68 vdd (the row's limit is 12 ps; the plan's budget for
the detector's paths is 3 ps).
The vmid deck of that seed again, with the draws of one group of devices set to zero and all
others kept (decks build/pfdcp/diag/d20*.sp and d_s20_*.sp, mismatched netlists mm_s20_*.spice,
by hand with SPICE_USERINIT_DIR=build/signoff/pfdcp.sim.pfdcp/spice; zero = the line through the
four cycles; schematic):

| draws set to zero | zero at vmid |
|---|---|
| none (all kept) | +13.11 ps |
| the pump's | +10.53 ps |
| the pfd's own gates and both kit flops | +2.31 ps |
| both kit flops (DFFASRHQNx1) only | +2.26 ps |
| the pfd's own gates only (output inverters, transmission gates, reset NAND) | +13.15 ps |

The pump's DC up/down mismatch of that seed is -1.1 to -1.7% over the window (dc_s20.sp), about
1 ps times the 68 ps overlap.

The final tt run (first two cycles left out, 2026-12-21 05:28 UTC, build/pfdcp/keep4_tt) gives
seed 20 the same: +13.11, +12.24, +15.85 ps; the next worst of the 60 zeros is 5.62 ps (seed 13).

## Cause
The two kit flops' own transistors (1 to 3 fins at 20 nm: sigma(Vt) 12 to 21 mV by Pelgrom's
law) set the detector's error: a difference between the two flops' CLK -> QN delay, and between
their RESETN -> QN delays, is a difference of the up and dn pulse widths one for one. The kit cell
is sized for speed, not matching, and the bench gives each of its 33 transistors its own draw.

## Fix (pfd.sp is the loop helper's block; not changed here)
Own detector flops sized for matching (for example a TSPC or a static resettable flop with 4..8
fins at 2 to 4 x the minimum length in the clock and reset paths: sigma(Vt) 3..5 mV), or the kit
flop replaced by its larger drive versions only if their devices are larger. The row's figure
then comes from this bench again; the plan's split (pump x overlap 6 ps, detector paths 3 ps,
leakage 1 ps) stands as the target.
