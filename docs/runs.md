# Balro run records

The records behind the README's results: what each bench does, what its runs gave, and the runs
that found and mended a failure. Every figure names its run. All runs are of 2026-12-21 unless
said; `<config>` is signoff/balro.toml or a copy of it that differs only in its name and the
bench script it points at.

## The loop bench (bench/loop, `make loop`)
The whole loop on transistors, in one script at the corner:
1. **calibration**: the model's calibration (`balro_model calibrate`, the Verilated logic's cold
   start at N = 28) on block measurements of this corner (bench/measure.sh), each ring band that
   the search asks for measured on transistors as it is visited.
2. **running plates and preset**: the bank's floating plates of the calibrated band started at
   their running level (docs/notes/loop-plate-start.md), then the preset vctrl by secant steps on
   the transistor VCO to N*fref within 0.003%.
3. **detector zero**: the loop's own reference buffer, PFD, pump at the trim, force switch and
   filter at the preset (det_zero_ps), written into the model's parameters.
4. **the whole loop**: every analog block on transistors, the logic co-simulated through d_cosim
   with fb, the Gray count and el bridged in (strap OVR), from the band, trim, preset vctrl and
   running plates, a 10 degree step, 48 reference cycles (BALRO_CYCLES). The bench fails unless
   every feedback period counts N VCO edges and the first 10 cycles correct with the right sign.
   lock_pe_ps, settling, power and the spur (from out's edges over the last 16 cycles) come from
   here.
5. **model**: `balro_model step` from the same first error and the ring's measured pre-release
   frequency; agree_settle_pct and agree_peak_pct against the detector's zero, and the plot
   docs/plots/lock_C.png (`make plots`).

The lock flag needs three good 32-cycle counts after the release (about 100 cycles): 48 cycles do
not show it, and CI's budget does not hold 110 cycles at three corners (about 1.8 times the CPU).
`make loop BALRO_CYCLES=110` shows it: the run at tt on 92315fc's bench (`BALRO_CYCLES=110 signoff
sim <config> loop --corner tt`, 19:33..19:47 UTC, 837 CPU s beside other runs) raised the lock flag
at cycle 100, with lock_pe_ps 2.22 over the last 8 cycles, spur -101 dBc over the last 16 (at 48
cycles the loop is still settling, and the spur figure carries that drift), power 3.28 mW, and the
same agreement as the 48-cycle run.

Loop runs of 92315fc (`signoff sim <config> loop --corner C`, 19:15..19:35 UTC, three corners side
by side with other runs), schematic:

| corner | band, trim | lock_pe_ps | spur_dbc | power_mw | agree_settle_pct | agree_peak_pct | det_zero_ps | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 3, 13 | 7.79 | -59.2 | 3.28 | 0.19 | 1.52 | -0.81 | 470 |
| ss | 0, 12 | 9.58 | -61.0 | 2.14 | 1.82 | 6.35 | -1.79 | 427 |
| ff | 7, 13 | 5.91 | -57.7 | 4.86 | 0.95 | 1.06 | -0.23 | 626 |

Before the plates were started at their running level, the same bench at ss read 32.68 / 32.17%
(make loop run of 9c69384, 18:33 UTC; design review M10).

## The stops (L6, L14)
The 'timestep too small' stops had three causes, each found on the shortest deck that stopped
the same way every time, and each removed where it was (notes loop-ff-buffer-load, loop-stops,
loop-pfd-kit-flop, mon-counter-stack-nodes):
- the two out_buffer copies in vco.sp that drive almost nothing (the clock tap ck into the
  prescaler's 7-fin input, the dummy nd into its wire): their 60/48-fin last stages into
  femtofarads are stiff, trap rang there and the ff band stage stopped ('trouble with node b0r'
  named only the first unconverged node in the deck's order). Each now drives a drawn copy of
  out's load (30 fF), which also makes the three ring nodes' buffer loads equal;
- the stack midpoints of mon_counter's and el_sampler's latches, which carried no wire load: the
  CI settling deck that stopped at 182.2 ns runs its whole 197 ns at 2.8 ps with them loaded;
- the RC-extracted kit flops in the PFD, inside which the ff decks stopped as the reset released:
  the PFD now has its own flops (the kit cell's topology and fins, D and SETN tied high, wire load
  on every inner node): overlap 47.7 / 66.7 / 35.6 ps, zero -0.56 / -1.98 / 0.48 ps, no dead zone
  (pfd bench, tt / ss / ff).
The CI run of f98a25e ran every loop deck at tt, ss and ff with no stop (loop_retries 0 at each
corner; loop_run_s 2928, 2934, 3122 s on a loaded machine), as did make loop at tt; the retry loop
is removed from bench/loop (a stop now fails the bench).

## Divider (L3, L4)
prescaler45 is a TSPC 4/5 prescaler (three flops with the next-state logic merged into their first
stage, a weak keeper on every node a TSPC flop would leave floating). bench/div measures at its
corner and both temperature ends the ring's own top (band 0, vctrl at vdd), then drives the
divider through a copy of the tap buffer from 2.5 GHz to 1.1x and 1.25x that top at N = 16, 19,
27, 28, and runs the real ring at vctrl = vdd in band 0 and in the bands the calibration picks
for N = 16 and 28 (read from tests/cases/params_<corner>.txt). Div runs (schematic): the ring's
top 14.26 / 12.38 GHz (tt, -40 / 125 C), 10.22 / 8.99 (ss), 19.26 / 16.55 (ff); every period
counted right up to 1.25x at all six pairs (div_count 0, div_margin 25%: the highest point
tested, not a limit found); pulse_swallow follows pck up to 6.0 GHz (ff -40 C). mon_counter read
one count behind at ff 125 C, 18.2 GHz (pending `mon-read-ff-hot`). Run time 430..785 s a point on
a loaded machine.

## Detector and pump over mismatch (pfdcp, R5)
bench/pfdcp gives every transistor of the pfd, pump, force switch, bias_gen, el_sampler,
ref_buffer and the top its own delvtrand (sigma = sigvt2 * sqrt(2 * 20 nm / (nfin * l)), a seeded
generator, bench/mismatch.awk, shared with the duty bench, seeds 1..20; subcircuits copied once an instance), and measures
the net charge a cycle against the fb offset at 0.48 vdd (0, 0, +2, -5, +5, -2 ps) and at 0.28 and
0.68 vdd; the zero is the static phase error. The kit-flop PFD gave 15.85 ps worst at tt (seed 20;
10.5 ps of it from the two kit flops' 1..3-fin devices, docs/notes/pfdcp-pfd-flop-mismatch.md);
with the own-flop PFD, CI of 6039ab0: 5.89 ps (tt), 9.55 ps (ss), 5.09 ps (ff) worst over 20
seeds. At ff, seeds 2, 8 and 9 had no operating point at the window top: itl1 5000 converges seed
2, and the rerun after a stopped deck starts Newton at the pump servo's nodes (a nodeset, in the
rerun only: in every deck it cost seed 6 its operating point), which converges 8 and 9
(docs/notes/pfdcp-ff-seed2-op.md). Slope 45.9 uA (tt), 38.3 (ss), 57.9 (ff), right sign, no dead
zone; leakage into vctrl at 125 C 0.53..0.66 nA. Icp spreads 12.8% (sigma) over the seeds from
bias_gen (pending `bias-icp-spread`). 100..130 s a seed in CI.

## Monitor front end (monfe, R13)
bench/monfe: the real ring at band 0, vctrl at 0.68 vdd, into the whole divider at N = 27 (mc
switching /5 and /4 as on the chip), pck into mon_counter, its Gray count sampled by five kit
flops on the reference (as sync2's first stage maps), each reference cycle's difference checked
against the pck edges counted in it and against one fitted offset (8 compared cycles); then
el_sampler fed as on the chip (ref through ref_buffer, fb through a copy of the fb driver) at
-20, +20, -10, +10 ps, measured at the pins. count_errors 0 and sign_errors 0 at tt, ss and ff
(offset errors at most 0.09 ps; skew of the two paths -3.6..-6.6 ps, measured and removed);
422..535 s a corner on a loaded machine.

## Jitter estimate
The jitter part of the model bench (bench/jitter.sh, model/isf, model/noise), at ss only: the
model's calibration at N = 28; one transient at 7 GHz with 40 charge kicks of 1 fC on a ring node
(200 steps a cycle), each kick's lasting phase shift fitted from the output edges -> the ISF (rms
0.0135 rad/fC, DC/rms 0.035); .noise of one stage at each kick's bias point, wired as in vco.sp
(no KLU); .noise of the pump fed by bias_gen with up and dn on; the reference path's edges; the
ring's phase noise from the ISF (thermal and flicker, Hajimiri's form), the pump, Rp, bias_gen,
ring_bias, divider and reference through the closed loop at N = 28 with the calibrated band and
trim; integrated 1..125 MHz. It is an estimate (ngspice has no periodic noise analysis), and the
log says so. At one of the 40 bias points the kit model's .noise gives the core pmos a
drain-resistance noise of 4.7e-9 A/sqrt(Hz) while the device is nearly off (the shot noise of
69 mA): a guard replaces a device's spectrum at a point that stands over 100x above every point
within two on each side by its neighbours' mean, and prints how many it replaced
(jitter_noise_bounded = 1 here; docs/notes/jitter-rd-noise-spike.md). Model runs (ss): 1.53 ps
(19.35 ps without the guard); docs/plots/phase_noise_ss_model.png.

## Wire loads (make wireloads) and the crossings (make crossings)
`make wireloads` runs osc, div, pfdcp, monfe and model at ss with wlf = 1 and wlf = 2 (every wire
load {cwl|cwg}*cfac*wlf doubled) and prints signoff's own row lines side by side with the margin
at each and its move (bench/wireloads, balro_margins; it judges no row). Run on c2c4139 (the tree
of 2026-12-22 before the tracking comparators), 2026-12-22 18:03..20:40 UTC beside the session's
other runs, schematic (the model rows: model on the schematic's block measurements). Every row is
met at both:

| bench | row | wlf = 1 | wlf = 2 |
|---|---|---|---|
| osc | range_low / range_high / band_overlap (worst temperature end) | 1.640 / 8.199 GHz / 38.66% | 1.639 / 8.129 GHz / 39.45% |
| div | div_count / div_margin | 0 / 25% | 0 / 25% |
| pfdcp | static_phase_error / static_pe_3sigma (20 seeds) | 6.16 / 8.09 ps | 6.26 / 9.87 ps |
| monfe | monitor_front_count / monitor_front_sign | 0 / 0 | 0 / 0 |
| model | bandwidth_low / bandwidth_high / peaking | 11.08 / 12.78 MHz / 1.167 dB | 11.52 / 12.75 MHz / 1.143 dB |
| model | the same with the lowest-Icp seed's pump | 10.79 / 12.43 MHz / 1.184 dB | 11.21 / 12.37 MHz / 1.160 dB |
| model | the same with the highest-Icp seed's pump | 11.23 / 12.96 MHz / 1.159 dB | 11.68 / 12.94 MHz / 1.135 dB |
| model | cold_start / jitter / force_settle | 4.328 us / 1.424 ps / 113 cycles | 4.328 us / 1.425 ps / 113 cycles |
| model | monitor_accuracy / dead_ref / freq_flag / false flags | 0.071% / 13 / 185 / 0 | the same |

Run seconds (wall): osc 1630, div 1922, pfdcp 1698, monfe 1069, model 2832 (both wlf values
each). The largest move is the static phase error's spread at the window bottom (3 sigma 8.09 ->
9.87 ps), 2.1 ps inside its 12 ps.

`make crossings` runs each block's shortest bench at ss -40 C (0.665 V); ff 125 C at 0.665 V; and
with rfac and cfac at the ends opposite to the process (ss 125 C, 0.665 V with 0.85 / 0.90; ff -40 C,
0.735 V with 1.15 / 1.10; signoff takes `--at rfac` only for a deck that names it, so the pfd,
pump and elsamp decks keep the corner's value there). Run on c2c4139 (the tree of 2026-12-22 before
the tracking comparators), two processes side by side (`make crossings` with XING_ONLY="ss_cold
ff_hot" and with "ss_fastrc ff_slowrc", MARGINS_OUT build/xa and build/xb), beside the session's
other runs, 2026-12-22 18:03..20:25 UTC, schematic. Every run was read in full, every row met and
every development figure inside its design target (balro_margins' tables, build/xa and
build/xb/crossings/crossings.md):

| bench | ss -40 C | ff 125 C, 0.665 V | ss, passives fast | ff, passives slow |
|---|---|---|---|---|
| osc (range_low / range_high / band_overlap) | 1.640 / 9.338 GHz / 38.66% | 2.699 / 13.54 GHz / 56.42% | 1.971 / 9.210 GHz / 42.58% | 3.079 / 13.84 GHz / 49.76% |
| div (div_count, div_margin) | 0 / 25% | 0 / 25% | 0 / 25% | 0 / 25% |
| pfd (zero, dead zone) | -0.15 ps, 0 | 1.28 ps, 0 | 0.33 ps, 0 | 1.49 ps, 0 |
| pump (mismatch, leakage; targets 2%, 10 nA) | 0.63%, 0.02 nA | 1.20%, 0.15 nA | 1.96%, 0.40 nA | 0.10%, 0.06 nA |
| force (settle cycles, switch, leakage; targets 120, 1 kOhm, 5 nA) | 114, 921 Ohm, 0.03 nA | 64, 495 Ohm, 0.91 nA | 77, 840 Ohm, 0.50 nA | 93, 386 Ohm, 0.10 nA |
| elsamp (sign errors, offset) | 0, -0.25 ps | 0, -0.45 ps | 0, -0.41 ps | 0, -0.18 ps |
| gray (count errors) | 0 | 0 | 0 | 0 |
| pfdcp (static_phase_error, static_pe_3sigma; 20 seeds) | 7.31, 8.76 ps | 5.26, 7.02 ps | 4.89, 8.01 ps | 6.45, 8.35 ps |
| monfe (count, sign errors) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

Run seconds (wall, beside other runs) in the two halves: osc 749 / 1311, div 1011 / 1995, pfd 409
/ 338, pump 9 / 13, force 602 / 516, elsamp 330 / 482, gray 268 / 315, pfdcp 2158 / 2360, monfe
1225 / 1145. The pump's mismatch with the passives fast (1.96%) is the closest to its target; at ff
125 C, 0.665 V it is 1.20% (2.27% before the servo's resize).

## Run time of the CI run of 6039ab0 (R15)
| run | time | what |
|---|---|---|
| model bench's measurements | 1452 s (tt), 1304 s (ss), 1930 s (ff) | CI of 6039ab0 (measure_times.txt); the ring table of 16 bands x 9 points is most of it (1166 s at tt) |
| model, jitter part | 4..8 s a corner; jitter 315 s (ss only) | CI of 6039ab0 |
| logic bench | 26 s | CI of 6039ab0 |
| div bench | 315..389 s a point (6 points) | CI of 6039ab0 |
| pfdcp bench | 1992 s (tt), 2054 s (ss), 2573 s (ff, two seeds rerun) | CI of 6039ab0 |
| monfe bench | 451 / 427 / 541 s | CI of 6039ab0 |
| duty bench | 182 / 245 / 243 s | CI of 6039ab0 |
| flow bench | 698 s (2 threads) | CI of 6039ab0 |
| loop bench | 1828 / 1747 / 2046 s, no stop | CI of 6039ab0 |
| make loop (48 cycles on transistors), tt | 3466 s | make loop run on 82e0e37, a loaded machine |
| spec check | 3494 s | CI of 6039ab0 |
| faults | 3226 s (fault 1 reruns the model bench at every corner: its ff run is most of it) | CI of 6039ab0 |
| whole CI (.ci/run, -j 8) | 6829 s (114 min; near the 120-minute limit, far over the 30-minute aim) | CI of 6039ab0 |

## CI runs
`.ci/run` on a clean clone of 48ca775 with an empty HOME and CI=true, beside a read-only copy of
shared/, 2026-12-23 22:43..23:32 UTC, alone on this 8-core machine: make test passed (216
balro_meas, 33 graycheck, 89 noise, 282 model, 50 margins, 2 mismatch, 18 plots); reference deck
30 CPU s; lock PASS, spec **PASS, 39 of 39 items, 2221 s**, faults **PASS, 4 of 4, 615 s**,
**SIGNOFF PASS**. Sign-off 2,837 s wall, 13,527 CPU s, 450.9 reference units; CI 2,945 s wall.
The same on f88f3a1 (the same tree but for documents), 21:51..22:39 UTC: reference 33 CPU s, spec
39 of 39 in 2052 s, faults 4 of 4 in 680 s, SIGNOFF PASS, sign-off 2,732 s wall, 12,684 CPU s,
384.4 units, CI 2,852 s wall. The two runs' tables of figures (values.csv) are equal value for
value. Each bench's CPU seconds are in the README. Pending `ci-time`.

`.ci/run` on a clean clone of b3f4766 with an empty HOME and CI=true, 2026-12-23 09:26..11:02 UTC,
alone on this 8-core machine: make test passed (216 balro_meas, 33 graycheck, 89 noise, 282 model,
50 margins, 2 mismatch, 18 plots); reference deck 45 CPU s; lock PASS, spec **PASS, 39 of 39 items,
4177 s**, faults **PASS, 4 of 4, 1391 s**, **SIGNOFF PASS**. Sign-off 5,570 s wall, 26,773 CPU s,
595.0 reference units; CI 5,746 s wall. Its table of figures equals the CI run of e9ef96a's value
for value. Each bench's CPU seconds are in the README. Pending `ci-time`.

`signoff run signoff/balro.toml --release -j 8` on a clean clone of cb972d3 (`make all` first, an
empty HOME), 2026-12-23 08:01..09:23 UTC, alone on this 8-core machine: lock PASS, spec **PASS,
39 of 39 items, 3554 s**, faults **PASS, 4 of 4, 1284 s**, **SIGNOFF PASS**, exit 0. Wall 4,838 s,
CPU 22,450 s (user 22,163 s, system 287 s, /usr/bin/time; the reference deck is not timed in a
release run). The model bench took its ring group from the committed parameter files at every
corner, under fault 1 too (model 224 / 435 / 250 CPU s, and 212 / 386 / 244 under fault 1,
against 810 / 1013 / 1005 and 855 / 1017 / 884 in the CI run of e9ef96a); the loop bench took its
calibration's block measurements from them (loop 2213 / 1787 / 2770 CPU s). The command's release
bars hold. The project still cuts no release while signoff/pending lists the ring's fine trim,
the temperature ramp rows, CI's CPU budget and the spread-spectrum mode.

`.ci/run` on a clean clone of c69a30e with an empty HOME and CI=true, beside a read-only copy of
shared/, 2026-12-22 03:29..04:39 UTC, alone on this 8-core machine (every helper had stopped):
`make test` 216 (balro_meas), 33 (graycheck), 9 (tuning_plot), 89 (noise), 287 (model; 1 listed
miss, the gain window at the ff filter), 50 (balro_margins), 2 (mismatch) passed, 0 failed.
`signoff run signoff/balro.toml -j 8`: lock PASS, spec **PASS, 37 of 37 items, 2829 s**, faults
**PASS, 4 of 4, 1285 s** (pump_mirror_half by bandwidth_high 22.8..27.2 MHz, bank_bit3_1x by
band_overlap -100% at all six pairs, band_search_keep_low by logic_bench 15 failures, flow_sdc_ns
by flow_setup -1.75 ns), **SIGNOFF PASS**. Wall 4200 s (sign-off 4115 s), sign-off CPU 18306 s:
over the budget of 30 minutes and 9,000 s. Every ngspice bench cost 3.5 to 6 times its CPU of
the run below, among them benches whose decks did not change (duty 164..181 against 34..41 s;
div 256..293 against 44..54 s), while the flow (814 against 672 s) and the logic (31 against 25 s)
cost 1.2 times. The duty bench alone at tt afterwards (`signoff sim build/me/balro_me.toml duty
--corner tt`, 04:40 UTC, one other run beside it) took 129 CPU s and printed the same 1.481%.
Hand runs of the loop's transistor deck for 40 ns (04:10..04:19 UTC, beside CI's fault stage)
with the blocks of 9745655 for pfd, pump and bias_gen in turn, and with the RTL of 9745655 in the
co-simulation, took 162 to 188 CPU s each with the same 69,200 Newton iterations and 15,590
accepted time points: neither the blocks nor the logic changed the deck's cost. The loop bench of 9745655 itself (the tree of the CI run below but for the pfdcp bench and docs), `signoff sim <config> loop --corner tt` in a worktree of that commit, 04:20..04:47 UTC beside CI's fault stage and two other runs, printed the same lock_pe_ps (7.789 ps) as that CI run and cost 1631 CPU s against its 323 s. Pending `ci-time`.

`.ci/run` on a clean clone of 29d4a37 with an empty HOME and CI=true, beside a read-only copy of
shared/, 2026-12-21 21:44..22:03 UTC, alone on this 8-core machine (the helpers' runs were stopped
before it started): `make test` 216 (balro_meas), 33 (graycheck), 9 (tuning_plot), 89 (noise),
265 (model), 50 (balro_margins), 2 (mismatch) passed, 0 failed, lint clean. `signoff run
signoff/balro.toml -j 8`: lock PASS, spec **PASS, 30 of 30 items, 559 s**, faults **PASS, 4 of 4,
516 s** (pump_mirror_half by bandwidth_high 22.7..27.4 MHz, bank_bit3_1x by band_overlap -100%,
band_search_keep_low by logic_bench 12 failures, flow_sdc_ns by flow_setup -1.91 ns), **SIGNOFF
PASS**. Wall 1151 s (sign-off 1076 s), sign-off CPU 4713 s; each bench's CPU seconds are in the
README. Against the review's run of 9c69384 (2702 s wall, about 13,000 CPU s): the whole loop
replaced the split (loop 998 CPU s for three corners), the model bench's ring table and the pfdcp
bench have short forms (docs/notes/model-bench-cost.md, pfdcp-bench-cost.md), the flow lost its
second pin-access pass and unused reports (docs/notes/flow-bench-cost.md), and the machine ran
nothing beside CI.

`signoff run signoff/balro.toml --release -j 8` in the same clone, updated to 91b1ee4 (docs and
signoff/pending changed since 29d4a37), 2026-12-21 22:13..22:32 UTC, alone on the machine: lock
PASS, spec PASS 30 of 30 (599 s), faults PASS 4 of 4 (542 s), **SIGNOFF PASS**, exit 0, 1143 s.
The command's release bars hold; the project still cuts no release while signoff/pending lists
parts of its own not done (the datasheet's read-through, wire loads, crossings and the design
review's open findings).

The run before, on 6039ab0:
`.ci/run` on a clean clone of commit 6039ab0 with an empty HOME, started 2026-12-21 12:50 UTC
(beside it ran two single pfdcp benches for its first 26 minutes, and a release run of another
clone for 90 seconds at 13:58, with its build). `make test`: 216
passed (balro_meas), 33 (graycheck), 9 (tuning_plot), 89 (noise), 255 (model), 50
(balro_margins), 0 failed; lint clean. Spec check: **PASS, 30 of 30 items, 3494 s** (every row
at every corner and temperature it names; figures in the Results table). Bench times: loop 1828 /
1747 / 2046 s (tt / ss / ff), pfdcp 1992 / 2054 / 2573 s, monfe 451 / 427 / 541 s, div 315..389 s
a point, duty 182 / 245 / 243 s, flow 698 s, logic 26 s; no loop deck stopped (the retry loop is
gone). Faults: **PASS, 4 of 4** (3226 s): pump_mirror_half (fault 1) caught by bandwidth_high (22.7 to
27.4 MHz, over 16, at all three corners), bank_bit3_1x (fault 2) by band_overlap (-100% at all six
pairs), band_search_keep_low (fault 3) by logic_bench (12 failures), flow_sdc_ns (fault 4, new) by
flow_setup (-1.90 ns).
Verdict: **SIGNOFF PASS** (.ci/run exit 0), wall time 6829 s (114 minutes: near CI's 120-minute
limit and far over its 30-minute aim; pending `ci-time`).

Earlier runs: the CI run of 6952cbe (06:34 UTC, SIGNOFF FAIL: monfe and loop bench faults, repaired
in aabc4bb; faults 3 of 3 caught) and of f98a25e (10:41 UTC, on a machine loaded by the helpers'
runs, killed in its fault stage: spec check ERROR, 15 of 30, the model bench at ff, monfe at ff
and pfdcp at every corner over their time-outs, model_peak_error missed at ff at 57.4%, loop_retries
0 at every corner). The time-outs of the model, monfe and pfdcp benches are now 75, 25 and 60
minutes.

