# ring: tuning curve flat over the window's foot when cold (design review L13)

## Seen
The osc bench printed a local Kvco at 7 GHz of 1.67 GHz/V at ss -40 C against 7.9 GHz/V at
ss 125 C. Tuning curves of the ring as it stood (9 points, vctrl = 0.28..0.68 vdd in steps of
0.05 vdd; the osc bench's set-up, `signoff sim CONFIG tuning --corner ss --at temp=-40`, CONFIG =
signoff/balro.toml under another name with the bench `tuning` = bench/tuning.sp, schematic;
the first runs used the same deck before it was committed), ss 0.665 V -40 C:

| vctrl/vdd | 0.28 | 0.33 | 0.38 | 0.43 | 0.48 | 0.53 | 0.58 | 0.63 | 0.68 |
|---|---|---|---|---|---|---|---|---|---|
| band 0, GHz | 6.440 | 6.447 | 6.479 | 6.585 | 6.829 | 7.227 | 7.734 | 8.275 | 8.781 |
| band 1, GHz | 5.448 | 5.454 | 5.481 | 5.574 | 5.786 | 6.132 | 6.576 | 7.050 | 7.496 |
| band 2, GHz | 4.691 | 4.697 | 4.720 | 4.801 | 4.985 | 5.288 | 5.676 | 6.091 | 6.481 |

Band 0's local gain between adjacent points: 0.2, 0.9, 3.2, 7.3, 12.0, 15.2, 16.3, 15.2 GHz/V.
Inside the calibration span vlo..vhi (0.36..0.60 vdd) it runs from about 2 to 16 GHz/V, against
a secant over that span of about 9 GHz/V. ff 0.735 V -40 C (`... --corner ff --at temp=-40`)
had the same foot over 0.28..0.38 vdd (band 7: 5.84, 5.87, 5.96, 6.19, 6.57, 7.07, 7.61, 8.12,
8.55 GHz); ss 125 C a milder one (band 0: 6.08, 6.14, 6.27, 6.47, 6.75, 7.08, 7.44, 7.78,
8.09 GHz; gain 2.0 to 10.7 GHz/V).

## Cause
Both the figure and the curve.
- The curve: the stage's tuned nmos was gated by vctrl alone. At ss -40 C the window's bottom,
  0.28 x 0.665 V = 0.19 V, lies far below the lvt nmos threshold, so over 0.28..0.43 vdd the
  tuned share is cut off and the always-on floor alone sets the frequency; above it the share
  grows faster than linearly. The calibration measures Kvco as the secant over vlo..vhi and the
  trim holds the loop gain only within 0.5..1.44x of trim 8; a lock point in the foot gets about
  a quarter of the gain that the trim was set for, one near the top 1.7 times.
- The figure: it took the local gain at the point where a straight line between the window's
  ends crosses 7 GHz. On this curve that point (0.376 vdd in band 0) sits in the foot, at about
  6.47 GHz, where the gain is 2 GHz/V; 7 GHz itself lies at about 0.46 vdd, where it is about
  10 GHz/V. After the L5 change the bench chose band 1, whose 7 GHz point lies near the window's
  top, and printed 14.07 GHz/V, close to the gain there: the same band gives 0.2 GHz/V at its
  bottom.

## Fix
- Ring (blocks/ring_stage.sp, blocks/ring_bias.sp, blocks/vco.sp): the tuned nmos is split into
  two equal devices, one gated by vctrl and one by vbn = vctrl shifted up by about one pmos
  threshold (a pmos source follower in ring_bias). The shifted one conducts at the window's
  bottom when cold and grows slower than linearly (the core device takes over); the vctrl one
  grows faster than linearly; their sum is close to linear. The follower's shift grows with the
  thresholds (0.29 V at ss -40 C, 0.20 V at ss 125 C, window bottom), so the balance holds over
  corners. The replica in ring_bias copies both devices, so vbp follows the sum.
  Sizing from DC sweeps of one stage's sink current at mid-swing against vctrl (own deck,
  ring_bias and two ring_stage copies with outputs held at vdd/2, `op` at each point; ss and ff at
  both temperature ends and tt 25 C): largest/smallest step of the current over
  vlo..vhi 1.11..1.23 (was 2.0..9.6).
- Figure (bench/osc.sp): one transient at the straight line's point, then one false-position
  step towards the window end on the other side of 7 GHz; the gain is taken +-0.03 vdd around
  that point, which the bench prints (kvco_7g_vfr) with f at the first estimate (kvco_7g_f_ghz).
- Range: with the new share the fine ratio rose (1.44 at ss 125 C) and band 0's bottom fell;
  fmax at ss 125 C fell to 7.73 GHz (10% margin) and fmin at ff -40 C stayed at 3.63 GHz (9%),
  so Cfix 80 -> 72 fF and Cu 26 -> 28 fF (runs below).

## Runs after the fix
The osc bench on the committed blocks, schematic, `signoff sim CONFIG osc --corner C --at temp=T`
(CONFIG = signoff/balro.toml with name = "ring"; ff 125 C on the deck before its .nodeset lines,
which change nothing but the operating point's first guess). vco.sp as committed, with the 30 fF
loads on ck and nd that the loop helper added at 04:53 UTC (they moved f by under 0.001% and the
vco's power at 7 GHz from 1.73 to 1.93 mW at ss 125 C):

| pair | fmin GHz (<= 4.0) | fmax GHz (>= 7.0) | overlap % (>= 20) | fine ratio min | Kvco at 7 GHz, GHz/V (band, vctrl/vdd) | vco power at 7 GHz, mW | run time |
|---|---|---|---|---|---|---|---|
| ss 125 C | 1.402 | 8.409 | 46.9 | 1.360 | 9.08 (0, 0.428) | 1.93 | 285 s |
| ss -40 C | 1.640 | 9.504 | 36.5 | 1.308 | 7.64 (1, 0.486) | 2.18 | 219 s |
| ff 125 C | 3.092 | 15.70 | 57.1 | 1.355 | 8.05 (6, 0.513) | 4.42 | 170 s |
| ff -40 C | 3.680 | 18.28 | 51.4 | 1.317 | 7.92 (7, 0.446) | 4.56 | 163 s |
| tt 125 C | 2.098 | 11.67 | 51.9 | 1.357 | 9.38 (2, 0.404) | 2.81 | 214 s |
| tt -40 C | 2.475 | 13.40 | 44.0 | 1.314 | 7.69 (4, 0.547) | 3.34 | 227 s |

(Run times on a machine at load 9..10 with 8 cores.) Before the change (README, osc runs): fmin
1.54..3.59, fmax 8.09..17.6 GHz, overlap 49..67%; Kvco at 7 GHz 1.67 (the figure in the foot) to
14.07 GHz/V. The margins: fmax 20% over 7.0 GHz at ss 125 C (was 16%), fmin 8% under 4.0 GHz at ff
-40 C (was 10%).

Tuning curves, ss 0.665 V -40 C, schematic, `signoff sim CONFIG tuning --corner ss --at temp=-40`
(bench/tuning.sp, 144 points, 1326 s), read by `build/model/balro_tuning_plot --log RUN.LOG`
(kvco_cal: the local gain of the six steps over 0.33..0.63 vdd, which cover vlo..vhi):

| band | f at 0.28 .. 0.68 vdd, GHz | kvco_cal min .. max, GHz/V, after | before (same command, 9a2690d) |
|---|---|---|---|
| 0 | 7.26 .. 9.51 | 7.80 .. 9.24 | 0.95 .. 16.27 (6.44 .. 8.78 GHz) |
| 1 | 6.03 .. 7.97 | 6.72 .. 8.03 | 0.82 .. 14.27 |
| 2 | 5.11 .. 6.78 | 5.78 .. 6.93 | 0.71 .. 12.49 |
| 15 | 1.64 .. 2.17 | 1.85 .. 2.21 | 0.25 .. 4.31 |

Every band's largest local gain over vlo..vhi is 1.18..1.20 times its smallest (was 17 in band
0): within +-9% of the band's mean, inside the trim's reach. The plot of these runs and the
"before" plot were drawn by the project's old PNG writer; their run data are gone, so they were
removed. docs/plots/tuning_ss_m40.png and tuning_ff_m40.png now show the 16-band curves of today's
ring at -40 C (gnuplot, `signoff sim signoff/balro.toml tuning --corner ss --at temp=-40` and the
same at ff on cfb2397, 2026-12-23 07:29..07:56 UTC, schematic), with the bank's plates started at
their running level, so band 0's top reads lower than in the table above.
ff 0.735 V -40 C (`signoff sim CONFIG tune --corner ff --at temp=-40`, the tuning bench's deck with
bands 15 8 7 6 0 only, 296 s): band 7, which holds 7 GHz, 6.15 .. 8.29
GHz, kvco_cal 6.64 .. 8.30 GHz/V (before: 2.6 .. 14.6 GHz/V over the same steps, from band 7's
curve under Seen); band 0 13.99 .. 17.12, band 15 3.94 .. 4.91 GHz/V.
Not run: the 16-band curves at tt, ss 125 C, ff 125 C, ff -40 C and tt -40 C (issue 8); the
model's bandwidth rows on parameter files regenerated from the new ring.

## Cost
The vctrl pin now sees 3 x 88 nmos gates, the replica's 11 and the follower's 32 pmos fins
instead of 3 x 200 + 25 nmos fins (the loop's vctrl capacitance falls; the model bench measures
it: ring_cin_f). vbn adds a pole (550 MHz at ss -40 C, 0.48 vdd; AC run, own deck) and the
follower's noise to the ring's control: the jitter estimate must count ring_bias's follower and
its load. The follower draws 1.3 to 58 uA (DC runs, ss and ff, both temperature ends, window
ends). Every bench that measures the ring (model bench, loop bench) measures it again.
