# loop: the settling run's behavioural divider pumped the loop before the first comparison

## Seen
CI run of 2026-12-20 (`.ci/run` on a clean clone), bench loop, settling run (settle_pe.txt):
- tt: the phase error went 110, 395, 708, 1026 ps ... slipped a whole reference cycle at the
  8th comparison, and was still at 161 ps after 64 cycles; `balro_meas pe` refused it ('not
  settled') and lock_tt had no figure.
- ss: 110, 301, 384, 406 ps, then it settled (lock_pe_ps 13.5).
The transistor runs of the same CI run started cleanly (tt: 109, 105, 97 ... 37 ps).

## Cause
The behavioural divider counted from time zero and ignored div_rst: its first feedback edge came
at 1.5 ns, before the reset's release at 2 ns and before the reference's first edge. That edge set
the PFD's DN flop; when rst_n rose the pump turned on with DN high and discharged vctrl until the
first reference edge, 3.4 ns later. The loop started far off in frequency, not from the
specified 10 degree step.

## Fix
The behavioural divider holds fb low while div_rst is high, as the transistor divider does, and
its count is placed so that the first rise after the release starts a whole period (0.2*N VCO
cycles after the release): no feedback edge reaches the PFD before the reference starts.
