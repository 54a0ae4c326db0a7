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

## Cause (not found)
The spread is not the current's: it is in how the charge per cycle moves with the offset. At ff the
reset overlap is about 36 ps and the offsets are 2 to 5 ps, so the slope depends on how each
seed's up and dn pulse widths follow the offset through the flops and the gating. The devices
there were resized for the zero's spread (docs/notes/pfdcp-spread-area.md), not for the slope's.

## Wider offsets
The two extreme seeds at ff with offsets 10, -20, 20, -10 ps in place of 2, -5, 5, -2 (a copy of
bench/pfdcp with only OFFS changed, `BALRO_PFDCP_SEEDS="4" / "10" signoff sim <config> pfdcp
--corner ff`, 2026-12-22 04:55..05:03 UTC; the copy's own fit refuses these offsets, so the line
was fitted by hand through the four charges printed at 0.48 vdd):

| seed | DC current (uA) | slope, 2..5 ps (uA) | slope, 10..20 ps (uA) |
|---|---|---|---|
| 4 | 66.34 | 61.40 | 66.2 |
| 10 | 67.86 | 76.53 | 69.1 |

Over 10 to 20 ps the slope follows the DC current within 2% for both; the spread is in the charge
curve's shape within about 5 ps of zero, where the up and dn pulses are barely wider than the
reset overlap. That small-signal gain is what the locked loop sees, so it enters the bandwidth at
ff much as a current spread would.

## Next
Per seed at ff: the up and dn pulse widths against the offset within +-5 ps, and which devices'
draws set the curve's shape there. Pending `icp-spread-ff`.
