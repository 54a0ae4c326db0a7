# loop: the model started a phase step with its ring 0.08% fast at ff

## Seen
CI run of f98a25e (2026-12-21, clean clone, killed in its fault stage after the spec stage), loop
bench at ff: agree_peak_pct 57.4% (model peak 28.6 ps beyond the settled value against the
settling run's 18.2 ps), the same as the single loop run at ff on aabc4bb. At tt and ss it was
11.5% and 10.5%. Phase error at the detector over the first cycles (ps), from the run folder's
meas_pe_from0.txt and model_pe_from0.txt:

| corner | settling run | model |
|---|---|---|
| tt | 110.7 99.8 84.1 67.5 | 110.7 100.0 84.6 68.4 |
| ss | 110.8 102.0 88.3 73.0 | 110.8 101.9 88.4 73.3 |
| ff | 110.7 96.8 79.3 62.0 | 110.7 93.9 73.6 53.9 |

## Cause
Not the pump or the filter: after the first comparison the settling run's vctrl rose 4.66 mV
(settle.txt), against 7.7 fC / 1.59 pF = 4.83 mV from the pump's table, and the first cycle's
correction, 13.9 ps, is what the table's Icp, Rp, Cp, C2 and Kvco give by hand. The model was
started at the same vctrl as the transistors (the preset, 0.330526 V), where the ring table of
the loop bench's step 1 (monotone cubic through its 9 points) reads 7.0053 GHz, while the
behavioural ring of the settling run (the quadratic fit of five settled transistor points) runs
at 6.99997 GHz there: the model started with a frequency error of +0.08% (5.3 MHz, about 3 ps
of extra correction each reference cycle) that the transistors did not have, so its trajectory
fell faster, crossed earlier and overshot further. At tt and ss the table and the fit agree more
closely at the preset.

## Fix
A phase step starts from a phase error alone. `balro_model step` takes --fpre-hz (the start
where the model's ring table gives that frequency, found by bisection) in place of --vpre, and
bench/loop passes the measured ring's frequency at the preset: the fit at VPRE for the settling
run, the measured pre-release frequency (tran_fpre.txt) for the whole-loop comparison. The
model's start vctrl is printed (model_vpre_v).

Replayed on that CI run's data (the model on each corner's params.txt with --fpre-hz, balro_meas
petab against the settling run's settle_pe.txt at the detector's zero; build/lead/mpe):

| corner | model start | agree_settle_pct | agree_peak_pct |
|---|---|---|---|
| tt | 0.341701 V (was 0.341620) | 0.5% (was 7.3) | 2.2% (was 11.5) |
| ss | 0.306528 V (was 0.306524) | 10.3% (was 11.9) | 9.8% (was 10.5) |
| ff | 0.329859 V (was 0.330526) | 1.7% (was 18.2) | 0.7% (was 57.4) |

At ff the model's first cycles then read 110.7, 97.0, 79.4, 62.0 ps, against the settling run's
110.7, 96.8, 79.3, 62.0 ps.

The bench's own run: the CI run of 6039ab0 (clean clone, 2026-12-21 12:50 UTC, SIGNOFF PASS)
printed agree_settle_pct 0.5096 / 10.33 / 1.655% and agree_peak_pct 2.231 / 9.782 / 0.6888%
(tt / ss / ff), model_vpre_v as above. The bisection behind --fpre-hz (vctrl_for, now in
model/bench.cpp) has a known-answer test in model/tests (test_vctrl_for: a straight ring at both
sides of its centre, and a frequency above the band refused).
