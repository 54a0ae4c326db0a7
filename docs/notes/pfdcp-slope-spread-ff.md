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

## Next
Per seed at ff: the up and dn pulse widths against the offset (from the run's waveforms), and the
slope over a wider range of offsets (+-10, +-20 ps) to see whether the spread is a small-signal
effect of the switches' edges. Pending `icp-spread-ff`.
