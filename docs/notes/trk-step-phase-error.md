# Tracking: a fine-trim step over 50 ps of phase error with TRK_RAMP at its reset value

## Seen
`balro_model ramp --rate-c-per-ms 100` (model, 2026-12-22 19:05 to 19:23 UTC) on copies of
tests/cases/params_ss.txt and params_ff.txt with made-up fine-trim rows (g = 0.82 at code 0 and
1.24 at code 127 in every band, about 0.28% a code down and 0.38% a code up; no transistor run
gave these). Lock held and vctrl kept 75 mV (ss) and 81 mV (ff) from the window's ends in all six
ramps, but the peak phase error over the ramps was:

| TRK_RAMP | cycles a step is spread over | ss peak (ps) | ff peak (ps) |
|---|---|---|---|
| 4 (reset value) | 16 | 75.2 | 62.8 |
| 6 | 64 | 47.7 | not run |
| 7 | 128 | 30.5 | 21.2 |

In the trace (N = 22, ss) the error jumps to 66 ps within 16 cycles of a step and decays with the
loop's time constant.

## Cause
A frequency step of d moves the output phase by about d / w_c before the loop takes it back. The
dither of TRK_RAMP = 4 spreads the step over 64 ns, which is only three or four times the loop's
1 / w_c (about 14 to 20 ns), so the loop still sees a step. At 0.3% a code that gives about
60 to 75 ps against the ramp row's 50 ps.

## Fix
TRK_RAMP's reset value is 7 (TrkRampDefault in rtl/balro_pkg.sv, 128 cycles, 512 ns): the step
becomes a frequency ramp that the type-II loop follows with a small lag, and what is left is
mostly the dither's own first-order error of one code for one reference cycle (about 12 ps).
These figures rest on a made-up g(code); the model with tracking (branch h-model) is not in the
tree yet, since the ring's fine trim is not (signoff/pending `fine-trim`, `temp-tracking`).

TRK_PERIOD stays at 1024. The drift at 100 C/ms asks for about one step in 10,000 reference
cycles, so 1024 leaves a tenfold margin, and it is longer than a 128-cycle ramp plus the loop's
settling. With TRK_PERIOD = 4096 and TRK_RAMP = 7 the ss figures were the same (same run set).
