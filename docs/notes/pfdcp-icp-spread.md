# pfdcp: the detector's gain spreads by +-25% over the mismatch seeds (bias_gen)

## Seen
The pfdcp bench at tt (`signoff sim build/pfdcp/balro.toml pfdcp --corner tt`, 2026-12-21
04:22 UTC, run folder build/signoff/pfdcp.sim.pfdcp/spec/pfdcp/tt, file pfdcp_zeros.txt, column
4) gives the slope of the net charge per cycle against the offset at vmid, i.e. Icp at trim 8:
33.9, 44.4, 41.1, 37.7, 44.2, 52.3, 49.5 uA for seeds 1..7 (schematic, each seed's line through
its four cycles; the charge is linear in each seed within +-5 ps). The model bench's pump table
(no mismatch) gives 41.6 uA at trim 8, tt. The final tt run over all 20 seeds (2026-12-21 05:28
UTC, build/pfdcp/keep4_tt; first two cycles left out) prints pfdcp_slope_ua = 46.84 (mean),
pfdcp_slope_min_ua = 34.17, pfdcp_slope_max_ua = 58.76, pfdcp_slope_sigma_pct = 12.8.

## Cause
The seed's slope follows the draws of bias_gen's devices (mm_sS.draws in the run folder), not
the pump's: the pump's sink array against its reference diode differs by at most 1.5 mV in
seeds 1..7, while
- the 1:4 output mirror Nm1 (2 fins, l 200 nm, sigma 4.7 mV) / Nm2 (8 fins, 2.4 mV) differs by
  -8.9 mV (seed 1, 33.9 uA) .. +4.7 mV (seed 6, 52.3 uA);
- the OTA's nmos load mirror (2 fins, l 40 nm: sigma 10.6 mV each) differs by -27.8 mV (seed 1)
  .. +23.9 mV (seed 6), and its pmos pair (the same size) by up to 19 mV; the OTA holds the
  Rb node at vlo plus that offset, and iref = V(x)/Rb with V(x) about 0.25 V.
By Pelgrom's law with sigvt2 = 15 mV: the mirror gives sigma(dI/I) about 9% (gm/I near 18 /V),
the OTA's offset (about 17 mV sigma over 0.25 V) about 7%: about 12% together, as seen.

The static phase error does not move with it (up and down scale together), but the loop gain
does: the calibration measures the ring's gain, not Icp (architecture section 3, trim), so a
+-12% (sigma) Icp spread enters the bandwidth rows whole, against the gain stack's +-15% for
everything (architecture section 1). The model bench has no mismatch and does not see it.

## Fix (proposed then; made as docs/notes/bias-icp-area.md describes)
Size bias_gen's current-setting devices by area as the pump's were (design review R5):
for sigma(Icp)/Icp <= 2.5%, the output mirror at about 16x the area (for example 8/32 fins at
l = 800 nm) and the OTA's pair and load at about 16x (for example 8 fins at l = 160 nm), or a
chopped / trimmed reference. Then rerun this bench: pfdcp_slope_min_ua and pfdcp_slope_max_ua
should lie within +-7% of the mean over the 20 seeds.
