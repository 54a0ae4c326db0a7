# model: the loop-gain window is 0.835..1.335 at the ff filter, not 0.76..1.32

## Seen
Design review R3 set the loop's gain window to 0.76..1.32 of nominal, inside which f-3dB stays in
8..16 MHz and peaking at or under 2 dB at every rfac/cfac pair. The model test that R3 asked for
(`make model-test`, test_gain_window, 2026-12-22) runs the linearised loop with the sampling delay
at the nominal gain (f-3dB 11.5 MHz with the tt filter at Kvco 10.8 GHz/V, N = 28: Icp 39.7 uA)
scaled by 0.76 and 1.32, at the five pairs of rfac and cfac (corners and crossings). Nine of ten
cases pass. At rfac 0.85 and cfac 0.90 (the ff corner) a gain of 0.76 peaks 2.11 dB (f-3dB
8.71 MHz).

| rfac, cfac | passing gain (model, linearised) |
|---|---|
| 1.00, 1.00 | 0.715..1.345 |
| 0.85, 0.90 | 0.835..1.335 |
| 1.15, 1.10 | 0.720..1.365 |
| 0.85, 1.10 | 0.715..1.340 |
| 1.15, 0.90 | 0.715..1.345 |

## Cause
At ff the zero moves up (Rp Cp is 0.765 of tt) while the loop's crossover does not, so the phase
margin at a low gain falls under what 2 dB of peaking needs. The plan's window was worked out for
the tt filter.

## Fix
We lowered the zero and raised the pole: Cp 34.8 -> 36.5 pF, C2 1.74 -> 1.48 pF (Cp/C2 from 20 to
24.7; zero 1.53 -> 1.45 MHz, pole 32 -> 37 MHz). The same linearised loop, re-centred on 11.5 MHz
at tt (Icp 40.2 uA), scanned over Cp x1.00..1.07 and C2 x0.75..0.95 (a scratch program on
model/linear.cpp, 2026-12-22 07:10 UTC):

| Cp, C2 | passing gain, worst pair | nominal peaking |
|---|---|---|
| 34.8 pF, 1.74 pF (first) | 0.835..1.335 | 1.48 dB |
| 34.8 pF, 1.31 pF | 0.760..1.320 | 1.38 dB |
| 35.8 pF, 1.39 pF | 0.745..1.325 | 1.36 dB |
| 36.5 pF, 1.48 pF (chosen) | 0.735..1.330 | 1.35 dB |
| 37.2 pF, 1.48 pF | 0.725..1.325 | 1.33 dB |

A larger Cp alone also works (x1.2: 0.725..1.335) but the force path charges Cp + C2 through its
switch, and the sequencer waits 120 cycles: force_settle was 109 cycles at ss (CI run of c69a30e),
so Cp + C2 may grow by about 4% at most. The chosen pair grows it by 4.0%. The smaller C2 lets
more of the pump's ripple through (the reference spur, -61.2 dBc at ss in that run, about 1.4 dB
worse by the pole's move, an estimate).

make model-test passes all ten cases of test_gain_window with the new values (2026-12-22).

The model bench on the new filter (`signoff sim signoff/balro.toml model --corner C --out
build/filter/model-C`, 2026-12-22 06:36..06:59 UTC, schematic tables, run beside three helpers'
runs):

| corner | bandwidth (MHz) | peaking (dB) | force_settle (cycles) | far-end peaking of the ramp (dB) |
|---|---|---|---|---|
| ss | 11.08..12.78 | 1.17 (was 1.28) | 113 (was 109) | 1.29 |
| ff | 10.66..13.79 | 1.72 (was 1.85) | 61 (was 59) | 2.00 (was 2.14) |

The seeds' rows (icp_lo, icp_hi) were met at both corners (ff: 10.19..14.04 MHz, 1.76 dB).
