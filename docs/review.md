# Design review: findings and the tests or runs that show them

The plan's review (findings R1 to R15, in the design review of the plan), a second review of the
plan (cases S1 to S4), the review of the first landing (findings L1 to L16), the review of the
third landing (findings M1 to M11) and the review of the spread-spectrum plan (findings N1 to N5)
each name a failing case and a fix. This table names, for each, the test or
run of this project that shows it and its state. States: **shown** (the named test or run exists
and passed, figure and run given), **partly** (a part is shown, the rest is named), **planned**
(the part that shows it is not built yet; it stands in signoff/pending), **open** (built, and
the run shows a miss; listed in signoff/pending or below).

Figures here come from schematic runs unless marked; each names the command that made it.

| id | finding (short) | test or run | state |
|---|---|---|---|
| R1 | ring range too narrow for the corners; prescaler to the ring's top | osc bench rows range_low, range_high, band_overlap at tt, ss, ff x -40/125 C; div bench at the corner's top frequency | shown: the osc rows meet at all six pairs on the two-nmos ring (fmin 1.40..3.68 GHz, fmax 8.41..18.28 GHz, overlap 36.5..57.1%; osc runs of 2026-12-21, README); the div bench counts N = 16, 19, 27, 28 to 1.25x the ring's measured top at all six pairs (own rows div_count, div_margin; div runs, README) |
| R2 | PFD reset polarity; a flat charge curve would still show a zero | pfd bench: slope, sign, dead zone, reset width | shown: RESETN = NAND2(up, dn), up = INV(QN); slope 46.8 uA, +-5 ps move the charge with the right sign, dead zone 0 (`signoff sim signoff/balro.toml pfd --corner tt`); the loop bench's detector slope 46 uA and zero 0.18 ps (loop run tt); the overlap (68 ps at tt) is counted in static_phase_error and ref_spur as the corrected plan says (L12) |
| R3 | loop-gain window; Kvco count length | model bench: bandwidth and peaking over N and corners, trim quantised | shown by the model: 8.42..14.47 (tt), 8.69..14.59 (ss), 11.27..15.22 MHz (ff), peaking <= 1.82 dB, with TRIM_K 512 (`balro_model figures` on tests/cases/params_{tt,ss,ff}.txt; docs/notes/model-trim-k.md). Kvco counts of 128 cycles in trim_cal. The test at gain 0.76 and 1.32 of nominal at each rfac/cfac pair (make model-test, test_gain_window): with the first filter nine of ten cases passed (at rfac 0.85, cfac 0.90 a gain of 0.76 peaked 2.11 dB); with Cp 36.5 pF and C2 1.48 pF all ten pass (window 0.735..1.330 at the worst pair; make model-test, 2026-12-22), and the model bench gives peaking 1.17 dB at ss and 1.72 dB at ff (build/filter runs, docs/notes/model-gain-window-ff.md) |
| R4 | monitor 1% flag latency with fixed windows | model and logic bench, sliding sum | shown: monitor.sv compares the sliding sum of eight 32-cycle counts every 32 cycles; mon_ferr_cycles 185 at tt, ss, ff (model bench); the logic bench's 1% cases flag within 162 (N = 28) and 186 (N = 16) cycles (logic run) |
| R5 | static phase error from mirror mismatch | pfdcp over 20 seeds at 3 corners; leakage at ss 125 C | shown: the pfdcp bench (20 seeds, Pelgrom draws on every transistor, the own-flop PFD) meets static_phase_error at every corner in the CI run of e9ef96a: 5.89 / 6.16 / 5.77 ps at tt / ss / ff (mean 0.79 / 0.05 / 0.90 ps, sigma 2.01 / 2.43 / 1.78 ps), abs(mean) + 3 sigma 7.27 / 8.08 / 6.67 ps (static_pe_3sigma); the ff seed without an operating point was mended earlier (docs/notes/pfdcp-ff-seed2-op.md); leakage 0.15 nA at 25 C, 0.53..0.61 nA at 125 C (pfdcp runs tt) |
| R6 | cal_fail at rail codes | logic bench | shown: cal_fail only from counts (trim_cal.sv); N = 28 at ss calibrates to band 0 with no cal_fail; a ring 10% slower than band 0 allows raises cal_fail (logic bench cases) |
| R7 | one-sided band search | model: lock-point vctrl per N and corner | shown: lock_vctrl_v_nNN for every N; 0.296..0.351 V (tt), 0.277..0.363 (ss), 0.335..0.368 (ff), all inside vlo..vhi (model runs) |
| R8 | settling judged against zero | loop bench figures relative to the settled value | shown: balro_meas pe takes the settled value given (--settled) or the mean of the last 8; the loop bench settles against the detector's measured zero; model and transistors in one plot (docs/plots/lock_tt.png, lock_ss.png, lock_ff.png: the whole loop on transistors since M10); the model now starts where its ring runs at the measured ring's preset frequency (a phase step with no frequency error): agree_peak_pct at ff 57.4% -> 0.7%, replayed on the CI run of f98a25e's data, and in the CI run of 6039ab0 agree_peak_pct 2.23 / 9.78 / 0.69% (tt / ss / ff) (docs/notes/loop-model-start-frequency.md) |
| R9 | force path leaves Cp behind | force path settle | shown: vctrl_force holds vctrl and vcp; the model bench's measurement gives 81 (tt), 109 (ss), 59 (ff) cycles to 1 mV, held by the own row force_settle (<= 120, the sequencer's SETTLE) |
| R10 | dead reference never flagged, pump droops | model and logic bench | shown (model): dead_ref 12 fb cycles after the last reference edge in lock (logic bench; mon_stop_cycles 13 in the model bench), pump held after 5 (hold after 2 lone fb cycles of the watchdog's own count), droop -19.0 mV, re-lock 100 cycles after the reference returns |
| R11 | fb-domain flops with a synchronous reset | Icarus reset test with fb still | shown: watchdog with an asynchronous reset; tests/reset: reset_unknown = 0 with the reference running, stopped, and with OVR (fb held still); its self-test counts 32 unknown bits with a deliberate X |
| R12 | watchdog samples a ref toggle as it changes | logic bench, 10,000 locked cycles | shown (model): the ref-domain toggle (a 4-bit Gray count, docs/notes/logic-watchdog-alias.md) is launched on ref's falling edge; 10,000 locked cycles with +-20 ps offsets give no dead_ref, hold, lol or frequency flag |
| R13 | early/late sampler offset of a kit DFF | monfe at +-10, +-20 ps at 3 corners | shown: monfe sign_errors 0 at tt, ss, ff (offsets measured at the pins, within 0.1 ps of target; monfe runs of 2026-12-21, README; the CI run of 6952cbe failed at once, the kit flop missing from the netlist, repaired in aabc4bb: tt 0 and 0); elsamp offset -0.25 / -0.33 / -0.21 ps (tt / ss / ff) |
| R14 | planted fault 2 would not fail band_overlap | osc metric: a pair out of order scores -100 | shown: fault bank_bit3_1x (tests/faults/bank_bit3_1x.patch, bit 3 on the 1x capacitor) gives band_overlap = -100 at tt at both temperatures on a patched copy (ring helper's run, 2026-12-21); in CI (6952cbe) the [[fault]] passed: band_overlap -100% at all six corner/temperature pairs |
| R15 | CI time of the whole transistor loop | loop bench run time per corner, CI wall time | shown: the whole loop on transistors ran at about 26 s per simulated ns at tt (first-cut blocks), so the loop bench splits (loop-runtime note); loop bench 26.8 min at ss and about 35 min at tt, whole CI 36 min (CI run of 2026-12-20; README, run time); the CI run of 6952cbe took 5773 s (96 min: spec check 2146 s with the loop bench stopping early, faults 3524 s on a machine that also carried other runs); pending `ci-time`; since M10 the whole loop on transistors runs in CI at every corner (5 to 7 minutes a corner alone in the CI run of 29d4a37; the split is gone) |
| S1 | the ladder's resistance leaves the Kvco count unsettled | force path settle and the sequencer's wait | shown: a 5 kOhm ladder (taps about 1.2 kOhm); the sequencer waits SETTLE = 120 cycles after each force step (seq.sv); the force path settles in 81 (tt), 109 (ss), 59 (ff) cycles (model bench measurements), held by the own row force_settle at every corner (L7) |
| S2 | a reference dead at reset is never flagged | logic bench: reference dead from reset | shown (model): div_rst from rst_n alone; the watchdog runs from reset; dead_ref 13 fb cycles after release with the reference dead from reset (logic bench) |
| S3 | lock stays set while the loop slips cycles | logic bench: accumulated count error | shown (model): lock_detect accumulates (count - 32P); a loop slipping one cycle in 250 sets lol after 88 cycles; a copy without the accumulation misses it (logic bench) |
| S4 | band search never counts band 0 | logic bench: band 0 case | shown (model): the fifth count goes to B, every rejected code's count is kept; a part that only band 0 serves calibrates to band 0 (logic bench), as ss does at N = 28 (model bench) |
| L1 | the settling run's slow behavioural fb edge | settled offset beside the detector's zero | shown at tt: the behavioural divider drives fb through a copy of pulse_swallow's fb output stage (and pck through the prescaler's); the detector zero measured in the loop bench's own script is 0.18 ps (pfd bench -0.02 ps); the whole transistor run's tail extrapolates to -0.4..-0.95 ps (docs/notes/loop-settle-offset.md; loop run tt) |
| L2 | make loop ran the split bench | one whole 48-cycle run at every corner | shown: `make loop` and CI's loop bench are one bench (bench/loop, the whole loop on transistors); the loop runs of 92315fc ran 48 cycles at tt, ss and ff with no stop (M10) |
| L3 | divider tested below the ring's top | div bench at the ring's top +10% | shown: bench/div measures the ring's top (band 0, vctrl at vdd) at its corner and temperature (tt 14.26 / 12.38, ss 10.22 / 8.99, ff 19.26 / 16.55 GHz at -40 / 125 C), counts N = 16, 19, 27, 28 right at 2.5 GHz, 1.1x and 1.25x that top and in the runaway cases (the real ring at vctrl = vdd in the bands for N = 16 and 28); own rows div_count (0) and div_margin (25%, the highest tested) at all six pairs (div runs of 2026-12-21 05:22..05:57, README) |
| L4 | TSPC prescaler replaced by static latches | div bench at both ends | shown: prescaler45 is a TSPC 4/5 prescaler with weak keepers on its floating nodes (div-tspc-op note); the div bench at both temperature ends of every corner, including 2.5 GHz at 125 C (div runs) |
| L5 | ring_bias floor copies at 1/24 against tuned at 1/40 | osc bench rise and fall currents | shown by the output's duty: every copy at 1/8 of a stage; the window top's DC shortfall of the pull-up (-12..-18%) comes from the replica's pmos diode at its own Vsg against the stage's starving pmos at about 0.2 V (a core-pmos copy in the replica moved the running ring's duty further from 50% and was reverted: docs/notes/ring-bias-floor-ratio.md). The figure the specification holds, the output's duty cycle at 7 GHz over 20 mismatch seeds (bench duty, new in issue 8): duty_err_pct 1.48 (tt), 1.41 (ss), 1.11% (ff) against the stretch row's 3%, nominal 50.30 / 50.10 / 50.08% (`signoff sim <config> duty --corner C`, helper runs of 2026-12-21 11:16..11:28); the item `ring-duty` is closed |
| L6 | no osc figure at tt and ff -40 C; loop band stage stops at ff | osc at 3 corners x 2 temperatures; loop at ff | shown: the osc bench gives every figure at all six corner/temperature pairs, and the loop bench runs its band stage, transistor run and settling run at tt, ss and ff (CI run of 6039ab0, 2026-12-21 12:50, SIGNOFF PASS); the ff band-stage stop was the unloaded buffer copies in vco.sp (ck, nd): each now drives a drawn 30 fF (docs/notes/loop-ff-buffer-load.md) |
| L7 | the 'tool:' row on [[goal]] was not true | own [[spec]] row | shown: force_settle, figure model.force_settle_cycles, max 120, every corner; the 'tool:' row is gone |
| L8 | loop bench bisected bands itself with trim 8 | band and trim from the model's calibration | shown at tt: band 2, trim 8 from `balro_model calibrate`, which asked for bands 8, 0, 4, 3 in turn, each measured on transistors (loop run tt) |
| L9 | fb, gray and el reached the logic as 0 | bridged inputs; lock flag's cycle | partly: bridged through adc_bridges (0.3/0.7 vdd, 10 ps); the bench says whether the lock flag rose (it cannot in 48 cycles: three 32-cycle counts); runs stop about once per 100..200 simulated ns with 'cause unrecorded', also with the bridges tied (open: `loop-stops`) |
| L10 | comments against device lines; 'lead' in notes; two bench folders | reading | shown: comments mended, the word gone from the notes, and the decks moved from benches/ into bench/ (one folder; paths in the configuration, scripts and notes follow) |
| L11 | figures with no run | each gets a run or goes | partly: the running ring's vctrl capacitance is measured (45.3 fF tt, 35.9 ss, 63.3 ff; model bench); bandwidth and peaking come from the model; the filter comment's crossover and margin, 'about 4 us at ss' (cold start is 4.20 us at ss in the model) and the bias start-up at ss -40 C still stand in comments and notes |
| L12 | PFD overlap over the plan's 30..45 ps | pfd bench; pfdcp | shown: the pending row is gone (the plan asks for no dead zone); with the own-flop PFD the overlap is 47.7 (tt), 66.7 (ss), 35.6 ps (ff), zero -0.56 / -1.98 / 0.48 ps, dead zone 0 (pfd bench runs of the loop helper, 2026-12-21); its cost in static_phase_error: pfdcp (R5) |
| L13 | flat tuning curve at ss -40 C | tuning curves; model bandwidth | shown: both were wrong. The curve: the vctrl-gated nmos was cut off over the window's lower part when cold (band 0 flat at 6.44..6.59 GHz over 0.28..0.43 vdd at ss -40 C, local gain 0.95..16.3 GHz/V over vlo..vhi). The figure: it took the gain where a straight line crossed 7 GHz. Mend: the tuned nmos split into a vctrl-gated and a vbn-gated half (vbn = vctrl + about one pmos threshold, ring_bias's follower): every band's local gain over vlo..vhi within +-9% of its mean at ss -40 C (tuning bench, 16 bands; docs/plots/tuning_ss_m40.png, drawn again with gnuplot from the tuning bench at ss -40 C on cfb2397, 2026-12-23 07:29..07:56 UTC); Kvco at 7 GHz 7.64..9.38 GHz/V over the six pairs (was 1.67..14.07); model bandwidth 11.7..12.4 (tt), 10.9..12.4 (ss), 10.6..13.2 MHz (ff) (model bench runs of 2026-12-21 05:13, README) |
| L14 | stops at the reference net | loop bench with loop_retries = 0 | shown: three causes found and removed: the unloaded buffer copies (vco.sp), the unloaded stack nodes of mon_counter and el_sampler, and the kit flops of the PFD (own flops) (docs/notes/loop-stops.md); the CI run of f98a25e (2026-12-21 10:41, clean clone) ran the loop bench's decks at tt, ss and ff with loop_retries 0, and make loop at tt on 82e0e37 ran its 48 cycles with none; the retry loop is removed from bench/loop (6a52dd3): a stop now fails the bench |
| L15 | 64 cycles do not settle with this filter | settled value from the detector's zero | shown at tt: agree_settle_pct 13.7 / 12.5 / 11.9% and agree_peak_pct 12.6 / 11.8 / 11.1% for the settled value -1 / 0 / +1 ps (loop run tt) |
| L16 | ring measured before its bias settled | frequency at the preset | shown at tt: the ring measured over 8..12 ns (the slow part is the off bank plates, not vbp); with 1 kOhm on the band pins the transistor run's ring is -0.0008% off N*fref at the preset (loop run tt; docs/notes/loop-ring-settling.md) |
| M1 | Icp spreads 12.8% (sigma) over the 20 seeds; a 3 sigma part leaves 8..16 MHz | own rows: bandwidth and peaking with the lowest and highest seed's pump tables; sigma(Icp) <= 2.5% in pfdcp | shown: bias_gen's mirror 1:1 at 72 fins x 1.5 um and its OTA by area (docs/notes/bias-icp-area.md), the trim re-centred (Rb 18 kOhm, TRIM_K 416); the pfdcp bench's slope spread was its 4 ps breakpoint grid across the pump's switching, read at 2 ps now (docs/notes/pfdcp-slope-spread-ff.md). In the CI run of e9ef96a (2026-12-23) the slope spreads 1.29 / 1.00 / 1.69% at tt / ss / ff and the DC Icp 1.24 / 1.01 / 1.47% (limit 2.5%), and the six own rows are met (lowest-Icp seed at ff 10.19..13.14 MHz, 1.76 dB; highest 10.86..14.04 MHz, 1.70 dB) |
| M2 | a part calibrated at one temperature end leaves the pump's window at the other; no way out of SRun | tracking path, automatic re-acquisition; own rows from a model temperature ramp at ss and ff | partly: automatic re-acquisition built (STATUS.relock, RELOCK; logic bench cases); the model measures the ring at the corner's other temperature end and runs the ramp (balro_model ramp; at ss N = 28 vctrl reaches 0.173 V cold after calibration hot and 0.461 V hot after calibration cold, outside 0.186..0.452 V); the tracking path's proposal reviewed (below, T-1..T-12); trk_amp (switched-capacitor integrator, 1.46..1.53 /ms per V at seven corner and temperature pairs, docs/notes/trk-amp.md) built with its bench; lever B reached +30% / -25% in DC but moved band 15's bottom at ff -40 C over 4.0 GHz; lever C (a pair on vtrk against vmid steering a copy of the stage current, blocks/ring_stage_trk.sp and ring_bias_trk.sp, proposed and not in vco.sp) holds the ring within -1.1..+1.4% at vtrk = vmid and reaches -28.7% / +31.5% at least (cut oscillator decks, ff -40 C and ss 125 C, bands 0 and 15), its noise 0.89..1.08 of today's stage behind a filter that lowers the fast Kvco to 0.66..0.71 of the slow one (docs/notes/trk-lever.md); not in the ring, no ramp rows; pending `temp-tracking` |
| M3 | CAL_LEN, SETTLE, TRIM_K written mid-calibration give trim 0 with no cal_fail | logic bench cases | shown: a write of any of the three during the band search or the Kvco count restarts the cold start (rtl/seq.sv; latched copies were built first and cost the flow's power estimate 0.55 -> 1.46 mW, docs/notes/logic-latch-power.md); logic bench cases for each, the trim equal to the undisturbed run's after the restart (logic run of 2026-12-22 01:12 UTC: 33 cases, 0 failures; on the old RTL the CAL_LEN case gave trim 0 with lock flagged); the datasheet's register table says so |
| M4 | CI over 30 minutes and 9,000 CPU seconds | CI's wall time and each bench's CPU seconds in the README | shown: `.ci/run` on a clean clone of 29d4a37, alone on the 8-core machine: 1151 s wall, sign-off CPU 4713 s with `-j $(nproc)`, SIGNOFF PASS, every row, corner, temperature end, seed and fault kept; the shortened measurements agree with their long forms (docs/notes/model-bench-cost.md, pfdcp-bench-cost.md; make model-long, make pfdcp-long); README, section CI; the CI run of c69a30e (2026-12-22) took 4200 s wall and 18306 CPU s on the same machine, whose ngspice then ran about four times slower (the unchanged duty bench 129 against 34 CPU s), so the budget is not shown for that commit (pending `ci-time`, docs/runs.md) |
| M5 | pfdcp at ss with doubled wire loads reads 14.18 ps | make wireloads: every row at wlf = 2 | shown: the node was upb/dnb, driven by 1-fin gates, which left both steering switches off for a few ps at the window bottom (docs/notes/pfdcp-steering-gap.md); after the detector's resize `make wireloads` on c2c4139 (2026-12-22 18:03..20:40 UTC) met every row of osc, div, pfdcp (20 seeds: static_phase_error 6.26 ps, static_pe_3sigma 9.87 ps at wlf = 2), monfe and the model bench at wlf = 2 (docs/runs.md) |
| M6 | the model's ring table reads band 0's top 2.3..2.7% below the osc bench | model bench and osc bench within 0.5% at both ends of bands 0 and 15 | shown: the cause was the bank's floating plates starting at 0 V in the osc bench's operating point (not the ring's own start); the osc and tuning benches start the plates at their running level and the model table's fastest bands get 36 steps a cycle: osc against model within 0.32% at both ends of bands 0 and 15 at tt, ss, ff (helper runs of 2026-12-22, docs/notes/osc-bench-early-window.md) |
| M7 | README a run log; sources open with their history | reading | partly: the README is a product page (diagram, results with their run, the two commands, tools, CI) and the run records are in docs/runs.md; bench/loop opens with what a reader of the deck needs; the other sources' headers are not cut yet (issue 15 asks it of the blocks it touches) |
| M8 | a note names a lead; --fpre-hz untested; mismatch.awk silent on an unknown model; layout PNG 214 kB | tests; reading | shown: the two notes mended; test_vctrl_for in model/tests (a straight ring at both sides of its centre, a frequency above the band refused); bench/mismatch.awk stops on a transistor of any other model, naming it (make mismatch-test: tests/cases/mismatch_lvt.sp draws five, mismatch_nokit.sp is refused); docs/plots/layout_balro_ctrl.png 80 kB (flow/layout_png.py, 4-bit palette; docs/notes/flow-bench-cost.md) |
| M9 | static_phase_error holds only as the worst of 20 drawn seeds | own row: abs(mean) + 3 sigma at each window point | shown: own row static_pe_3sigma (pfdcp); the bottom's offset came from the steering gap of M5 and the spread from 1..3-fin gating devices; after the resize 8.47 / 9.25 / 7.98 ps at tt / ss / ff (was 14.86 at ss; helper runs of 2026-12-22, docs/notes/pfdcp-spread-area.md); in the CI run of c69a30e 7.30 / 8.12 / 6.75 ps, and 8.77 ps at ss -40 C (04:52 UTC); in the CI run of 2dde8d8 (spec stage) 7.27 / 8.08 / 6.67 ps, static_phase_error 5.89 / 6.16 / 5.77 ps; make crossings 7.02..8.76 ps at the four crossings and make wireloads 9.87 ps at wlf = 2 (docs/runs.md) |
| M10 | the loop bench's split is no longer allowed and hid a 32% disagreement at ss | loop bench at tt, ss, ff: the whole loop on transistors, agree_* <= 20% | shown: bench/loop runs the whole loop on transistors for 48 cycles at every corner (the split and bench loop_full are gone; `make loop` runs the same bench). Cause at ss: the bank's floating plates were still settling when the loop started (about 100 ns from the operating point; 2 MHz of drift after the release); every VCO and loop run now starts them at their running level, and the model takes the detector's measured zero (docs/notes/loop-plate-start.md). agree_settle_pct 0.19 / 1.82 / 0.95 %, agree_peak_pct 1.52 / 6.35 / 1.06 % (tt / ss / ff; was 3.6 / 32.7 / 0.8 and 3.6 / 32.2 / 0.2), loop runs of 92315fc (`signoff sim` of a copy of signoff/balro.toml, bench loop, 2026-12-21 19:15..19:35 UTC); CI of this issue: README |
| M11 | make blocks printed eleven 'not measured' lines and ignored a make error | reading the target's output | shown: `make blocks CORNER=ff` runs bench `blocks` (the model bench's measurements alone), reads the file back with `balro_model params` (every key, all 16 bands, or exit 1), prints what it holds and the seconds of each measurement, and exits 0 (run of 2026-12-21 18:51..18:57 UTC, 387 s) |
| N1 | down-spread loads P = 3, which pulse_swallow never ends | div bench: every ratio 14..29 counted | planned (spread-spectrum mode, later work; not built) |
| N2 | S read live lands one period late | div bench with codes changed at the modulator's edge | planned (spread-spectrum mode; not built) |
| N3 | lock detection and monitor count against 32*P, 256*P | logic bench cases in SSC mode | planned (spread-spectrum mode; not built) |
| N4 | a bleed current big enough costs -33..-29 dBc of spur | the mode's spur and jitter rows | planned (spread-spectrum mode; not built) |
| N5 | MASH-2 noise 5.1 ps at 1.2x loop gain | the model's jitter estimate in SSC mode | planned (spread-spectrum mode; not built) |
| I29 | issue 29: held codes leave the pump's window after a supply change, or a temperature change at any corner | none yet: documented (datasheet sections 5, 11; README; pending) | planned: failing, in words; waits for tracking, pending `temp-tracking` |

## Review of the tracking path proposal (M2, 2026-12-22)

We proposed three ways to keep vctrl in the window through temperature drift: T1, a slow
integrator that compares vctrl with vmid and moves the ring's stage current through one more
starving device (vtrk); T2, a clocked window comparator on vctrl stepping a fine digital trim of
the ring's current; T3, a temperature-compensated ring bias. One fresh reviewer read the proposal
against the specification, the plan and findings M2, R3, R8 and L15, with small calculations of
its own (the linear loop with the added path at gain 0.76..1.32, a state model of the release and
of the ramp, the band search on the ss table, the integrator's noise) and one model run of 100,000
cycles (14.6 us a cycle). No transistor deck was run for it. We build T1 as corrected below, with
T2's comparators for a status bit and for escalation.

| id | case the reviewer found | what we do |
|---|---|---|
| T-1 | the proposal's tracking offset was 1000x too large (0.071 mV at 1%/ms, not 75 mV): the path was 100x faster than a 10 C/ms ramp needs | tau_trk about 0.3..1 ms (an effective gm of 30..100 nS into 20 pF), preferably set by a capacitor ratio clocked by ref; the hold leakage of Ctrk's node at most about 2 nA at ff 125 C |
| T-2 | a fast path pulls vctrl from the lock point to vmid after each release: 29.5 ps of phase error 0.4 us after a release 74 mV off vmid | the slow path (1.9 ps at tau 150 us); the loop bench holds the path in reset or the model carries it |
| T-3 | the lever needs +26.5% / -20% at ss, and an nmos gated by vtrk is off below about 0.4 vdd at ss -40 C | a lever in strong inversion at every corner (a level-shifted vtrk or a mirror of the whole stage current), at least +30% / -25% at the six pairs |
| T-4 | a dead reference winds vtrk to its rail within 100 us, since trk_en comes from the ref domain | the integrator's enable gated by the watchdog's fb-domain hold, as the pump's is |
| T-5 | no way out and no status when the lever runs out: relock with vtrk held lands on the same wrong frequency | comparators on vtrk (or vctrl) give a STATUS bit; a relock that fails escalates to a cold start with vtrk reset; a relock count register |
| T-6 | vtrk at its top adds its lever to band 0's top: the divider must count it | vtrk clamped to what the div bench counts, or the div bench extended; the path held in reset under cal_fail |
| T-7 | vtrk's reset is unspecified: it must be within 1 mV of vmid by the first band count | a transmission gate of at most 2.5 kOhm to vmid, on while rst_n is low and through calibration |
| T-8 | with the fast path peaking rises 0.03..0.25 dB at ff (0.13 dB left at N = 16); the loop becomes conditionally stable | the slow path; the model's bandwidth and peaking include the path |
| T-9 | the trim set at one temperature end is stale at the other (Kvco at vmid about +5% cold at ss) | own rows: bandwidth and peaking at the far end with the calibration's trim, at ss and ff |
| T-10 | the model needs f(band, vctrl, vtrk) at both temperature ends; a ramp of 8.3 M cycles costs about 120 CPU s | reduced tables in CI, the long form as a recorded make target; ramps faster than 10 C/ms where the path's lag allows |
| T-11 | the integrator's noise is not suppressed 1000x: 77 fs thermal, about 200 fs flicker at 7 GHz; the lever device's own flicker is the larger unknown | the jitter estimate carries the lever device and the vtrk node |
| T-12 | the integrator's input sits at vmid, about 0.32 V at 0.665 V: a pmos pair leaves about 50 mV for its tail at ss -40 C | trk_amp's gain and sign checked over the whole window at the six pairs |

The reviewer's state model also gave T2's phase hit for a raw step (240..366 ps for 1.5%, 8..12 ps
for 0.05% over the gain window), which is why T2 alone was not chosen.

## Review of the landings of issues 13 to 16 (P1 to P6, 2026-12-22)

| id | finding | test or run | state |
|---|---|---|---|
| P1 | lever C's share follows vctrl only through its filter, so the loop gain moves with the lever's setting | osc bench: Kvco/f at the fine trim's lowest, middle and highest code within +-5% of the middle code's; the ramp's far-end bandwidth and peaking | partly: lever C and trk_amp removed (their notes say why); the fine trim's first attempt (binary long-fin units on each current-setting device, branch h-ring, docs/notes/ring-fine-trim.md) gave Kvco/f -16.6..+21.5% of code 64's at ss -40 C (osc bench, 2026-12-22 19:44..20:14 UTC); the second (whole slices, ring-fine-trim-2.md) within 7.9%; the third (slices for every bit, ring-fine-trim-3.md, hand deck, 2026-12-23 01:47..03:41 UTC) within 4.8% at ss -40 C but +9.0 / -8.1% at ff -40 C band 0, with the reach up short (+16.4..+20.2% at band 0); none is in the ring; pending `fine-trim` |
| P2 | lever C's 77..127 us state cannot be held by a static ring table | model bench and osc bench within 0.5% at bands 0 and 15 at three codes | planned: the model carries one factor per code (branch h-model, not in the tree until the trim is); pending `fine-trim`, `temp-tracking` |
| P3 | lever C's filter cannot settle inside the 5 us cold start | cold_start with the code at its middle | partly: the logic sets the code to 64 before every cold start and relock (rtl/trk.sv; logic bench cases trk_mid_after_cold_start and trk_mid_after_relock pass, `signoff sim signoff/balro.toml logic --corner tt` on the logic helper's branch, ended 2026-12-22 18:46 UTC, 43 cases, 0 failures; the same 43 cases passed in the CI run of 2dde8d8); the model's row cold_start_ftrim_mid waits for the trim (pending `temp-tracking`) |
| P4 | the calibration's trim is stale at the far temperature end (2.001 dB at ff; vctrl out of the window at ss) | model ramp at ss and ff, N = 16, 22, 28, from either end, with tracking | planned: the ramp with tracking is built on branch h-model (on a made-up g: lock held, margin 75 / 81 mV, 30.5 / 21.2 ps at TRK_RAMP = 7, model, 19:05..19:23 UTC); its rows wait for the trim; pending `temp-tracking` |
| P5 | CI's budget depends on the machine's speed | .ci/run prints a fixed reference's CPU and the sign-off's CPU in its unit | partly: bench/speed_ref.sp and .ci/run's speed lines built; osc at a 75th of the period a step (docs/notes/osc-bench-step.md), the loop's calibration and the model bench's ring group from the committed parameter files (loop-committed-params.md, model-ring-group-committed.md), the ramp out of the sign-off while it gates no row; the sign-off is still over 11,000 s at that speed (CI of b3f4766: SIGNOFF PASS, 26,773 CPU s, 595.0 units; README's CI section, pending `ci-time` with its three attempts and the analysis) |
| P6 | hand-written PNG writer; a note names a lead; long headers in rtl/seq.sv and ring_stage.sp | reading the plots and files | shown: the trk-lever note mended; seq.sv and ring_stage.sp open with one line, their histories in docs/notes/logic-seq-sequence.md and ring-stage-history.md; every plot of the datasheet and the notes is drawn by gnuplot from a named run (plots/*.gp, make plots; the lock transients, phase noise and routed logic from the CI run of e9ef96a, the cold start and the -40 C tuning curves from runs of 2026-12-23), the layout by KLayout; the old writer is gone |
