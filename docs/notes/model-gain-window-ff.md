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

## State
Not mended: the case stays in the test as a listed miss (pending `gain-window-ff`). The gain stack
after trim (+-15%) still lands inside 0.835..1.335, which is why the model bench's peaking row holds
at ff (1.87 dB worst, CI run of 29d4a37), but the pump's spread over mismatch (M1) and the trim's
staleness over temperature (T-9) take from the same margin. A filter with more phase margin at
the ff pair (a lower zero or a higher C2 pole there) is the mend.
