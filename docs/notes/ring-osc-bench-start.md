# ring: osc bench failures (operating point, start-up, run time)

**1. Operating point failed at tt -40 C, band 15.** `signoff sim signoff/balro.toml osc --corner tt`
(first version of bench/osc.sp, .ic on ring node n1 only): at temp -40, band 15, vctrl =
0.68*vdd, gmin and source stepping failed ("Transient op failed, timestep too small ... trouble
with node vctrl"); the next point's stop time came from that failed figure and its measure failed
too. Cause: with only n1 clamped, stage 1 fights the clamp and Newton found no solution from the
zero start for that bias. Clamping the three ring nodes to one consistent state (n1 = 0, n2 = vdd,
n3 = 0) made that tt point converge, but at ss -40 C every point still failed (all node
voltages nan): `signoff sim signoff/balro.toml osc --corner ss`. Plain `op` of the ring
also failed there, and succeeded only with `.options rshunt=1e12` and the prescaler replaced by
1 fF: the static prescaler clocked from a ring at its metastable midpoint is the hard part,
and which bias point converges changed with unrelated parameters (chaotic Newton).
Tried: no operating point (uic start, vbp from a 3 ns warm-up). It ran everywhere but read
12% low: band 0 top at tt 25 C gave 10.27 GHz over periods 2..5 against 11.62 GHz over periods
50..60 of the same run (own deck), so it was dropped. The bench keeps the operating point with
the three nodes clamped and `.options rshunt=1e12`. **Open:** ss -40 C still has no operating
point; the next thing to try is a start that needs no op and is measured late enough (or a
kick), with its run time counted.

**2. A bare `uic` start biases the frequency.** Early exploratory decks started the ring with
`tran ... uic` and no .ic on vbp: vbp's hold capacitor starts far from its operating point and
settles slowly through the low-current replica diode; the frequencies came out 4..7% low (band
0 top 11.05 GHz against 11.81 GHz from a settled operating point, tt 25 C). See item 1.

**3. Run time and lost vectors.** The first bench ran 8 min for one temperature (0.4 ps steps
everywhere, 5.6 periods plus 0.2 ns a point) and then lost its Kvco figures: ngspice makes each
`let` vector in the current plot, and each `tran` opens a new one, so vectors first made after a
transient vanish with the next one ("&vm: no such variable"). Fix: every vector that outlives a
transient is made before the first analysis (const plot); the stop time is 5 estimated periods
plus 0.1 ns from the previous band's frequency; the maximum step is a 250th of the period, at
most 1 ps. One temperature ran in 2.6 min at tt (operating-point version); the uic version ran 5.3 min
at ss -40 C (own run of the assembled deck): still over the 3 min aim at ss.

## ss -40 C: the operating point
Seen: `signoff sim signoff/balro.toml osc --corner ss --at temp=-40` failed every point ("Transient
op failed, timestep too small ... The operating point could not be simulated successfully"), with
`.options rshunt=1e12`, and again with `itl1=2000 itl6=400` added. Cause: at -40 C the static
prescaler and ring hold nodes whose only DC paths leak femtoamperes; 1 TOhm shunts are too weak
to give the Newton iterations a path. Fix: `rshunt=1e9` (at most 0.7 nA a node) with the extra
iterations. The same command then gave fmin_ghz = 1.62762, fmax_ghz = 8.62776,
overlap_min_pct = 47.3139: the ring meets the three rows at ss -40 C. (The 9.8% overlap seen
earlier at ss -40 C came from a start with uic, measured before vctrl had settled on its 1 kOhm
and C2; it does not stand.)

**Update (review L5 runs).** After the bench gained the DC copies of ring_bias and ring_stage
(rise and fall currents), the operating point converged at every band at tt -40 C and ff -40 C as
well, with either version of ring_bias (`signoff sim CONFIG osc --corner tt --at temp=-40`, and
ff; docs/notes/ring-bias-floor-ratio.md). The same deck without the copies still failed at ff
-40 C (bands 5, 6, 9, 10, 15). Why the copies help is not known: the start is not robust by
design yet, and an unrelated change may break it again.

## Run time (issue 7)
Seen: `signoff sim CONFIG osc --corner ss --at temp=125` (CONFIG = signoff/balro.toml with name =
"ring") ran 334 s with the maximum step at a 250th of the period, on a machine at load
10 (8 cores), against a CI budget of 4 minutes a point. Cause: every one of the 35 transients
stepped at 250 points a period; the operating points and the rest take about 150 s of it (a straight line through the two runs below). Fix: a
150th of the period (still three times the 50 a period that a frequency needs; at most 1 ps):
261 s on the same loaded machine, and the whole table, fmin, fmax, overlap, fine ratio, Kvco, duty
and rise/fall figures within 0.015% of the 250th's (same command, same blocks, one run each).

## ff -40 C: the operating point again (issue 7)
Seen: with ring_bias's follower (vbn), `signoff sim CONFIG osc --corner ff --at
temp=-40` stopped at band 3, window top ("Transient op failed, timestep too small ... The operating
point could not be simulated successfully"; the earlier follower, a 1-fin l=100n load with 50 fF,
had converged there). A plain `op` of the same deck converged at every point tried; the transient's
operating point, with the three ring nodes held by .ic, did not (own copy of the run's deck, band 3,
5 and 15, both window ends: the top failed in all three). Cause: Newton's path from the held ring
state to the bias loop's solution (the follower and the replica now form a longer chain from vctrl
to vbp). Fix: `.nodeset` first guesses for vbn (vctrl + 0.26 V) and vbp (vdd*(0.6 - 0.35*vfr), a
line through the values at ss 125 C) of the vco and the DC copies; they are not held. The same copy
then converged at all six points, and the osc bench ran through at ff -40 C (163 s; figures in
docs/notes/ring-tuning-flat-foot.md). The start is still not robust by design (review L6): a start
that needs no operating point remains the proper fix.
