# measure: the ring's measured frequency depends on the transient's maximum step

## Seen
The ring table of the model bench (bench/measure.sh, meas_ring) reads the frequency of the VCO's
output from an ngspice transient (trap). The same point run at four maximum steps gives four
frequencies. Deck: blocks/vco.sp at band 8 (b3 high, the others low, each through 1 kOhm), the
divider (blocks/divider.sp, P = 7, S = 0, running) on the clock tap, vctrl held at 0.336 V
(0.48 vdd) by a source, cload on out, `.ic v(xvco.n1)=0 v(xvco.n2)={vdd}`, tt; the frequency of
out over 4..8 ns (rising crossings of vdd/2), run by hand with the start-up file of a signoff run
(SPICE_USERINIT_DIR pointing at its spice/ folder), `tran STEP 8n`:

| maximum step | frequency (GHz) | steps a cycle |
|---|---|---|
| 3.5 ps | 3.98266 | 72 |
| 2.8 ps | 3.98372 | 90 |
| 2.0 ps | 3.98462 | 126 |
| 1.4 ps | 3.98511 | 179 |

The four lie on f(h) = f0 (1 - k (h f)^2) with f0 = 3.98558 GHz and k = 3.8: the trapezoidal
rule's error of a ring's period grows with the square of the step. At 2.8 ps the ring reads
0.047% slow at 4 GHz and about 0.15% slow at 7 GHz (50 steps a cycle, the rule of thumb in
known-here); at 50 steps a cycle at any frequency the error is about 0.15%.

## Cause
Truncation error of the trapezoidal rule on the ring's edges; it does not vanish at 50 steps a
cycle, it is only small.

## Fix
The ring table uses one maximum step for every band of a corner: 2.8 ps at tt and ss, the step
of the loop bench's transistor runs, so that the model's table and the transistor loop carry the
same error near 7 GHz (the comparison of model and transistors, L16, needs 0.02%), and 2.0 ps at
ff (measure-band-bit-step.md); the table's comment says so. By the law above the error is 0.05%
at 4 GHz, 0.15% at 7 GHz and 0.4% at band 0's top at tt (11.7 GHz); at ff with 2.0 ps, 0.35% at
15 GHz. That is below what the model uses the table for near 7 GHz (band search: one count in
32 P, 0.4% at P = 7; Kvco: the slope, which the error changes by about the same share), but
the fast bands' tops read slow by up to 0.4% (in the long form; the short form now gives a band
at least 36 steps a cycle at its top, 0.3% at most, docs/notes/osc-bench-early-window.md). A larger step is not open: at 4 ps and 5 ps the
same deck stops ('timestep too small, trouble with node "b0"', measure-band-bit-step.md).
