# model bench: the ring table in its short form

The model bench spends most of its CPU time on the ring table (16 bands, 9 points each), and
ngspice spends 92% of a ring run evaluating devices (rusage of the ff band 0 deck), so the cost
is devices times time points. The bench now measures the same table in a short form
(bench/measure.sh, MEAS_RING_FORM=short, which bench/model selects). It keeps the grid, every
band, the maximum step (2.8 ps, 2.0 ps at ff), the 1 kOhm band-bit drive and the staircase of
one transient a band. It changes three things:

- The clock tap drives prescaler45 alone, with mc held low. At N = 28 (P = 7, S = 0)
  pulse_swallow never raises mc, so the tap sees the same load, and the deck loses 108 of its
  221 devices. At ff, band 0, 0.28 vdd, the ring read 13.58533 GHz with the divider and
  13.58534 GHz with the prescaler alone (5.5..8 ns). In the short form the settle and cin decks
  and the jitter estimate's ISF run use the same load. The divider delay needs fb and keeps the
  whole divider.
- The bottom plates of each off bit start near their running level (.ic, as bench/loop starts
  them): out - x = 0.12 vdd in stages 1 and 3 and 0.15 vdd in stage 2, from bench/loop's fits
  (0.11..0.14 and 0.145..0.165 vdd at tt, ss and ff). The first point then needs no 8 ns run
  from the operating point.
- The holds are shorter. A window is long enough for 3 periods at 0.8 times the lowest
  frequency of the band measured before it (bands slow by 16% a code at most), from 1.0 to
  2.5 ns, and 2.5 ns for band 0. The window starts 1.0 ns after a step (1.5 ns after the start
  for the first point). A band whose window still holds fewer than 3 rising edges is run again
  with 2.5 ns, and the parameter file says so.

A band now costs 18.5 to 32 ns of transient instead of 36 ns, on half the devices. The long form
is unchanged (its decks are the same text as before), and bench/loop, which calls meas_ring for
single bands, still gets it.

## Settling of the short holds

We checked each shortening against long runs of the same decks (run by hand in the run folders'
decks with the runs' start-up file):

| run | result |
|---|---|
| ff, band 0, 0.28 vdd held 40 ns, plates from the operating point | 13.59281 GHz at 1..3 ns, 13.58533 at 5.5..8 ns (the long form's first point), 13.58404 at 37..39 ns |
| the same with the plates started at 0.12 / 0.15 vdd | 13.58378 GHz within 0.0003% from 1 ns to 39 ns |
| ss, bands 0 and 15, staircase with 6 ns holds, 1 ns and 2.2 ns windows after each step | within 0.008% of the hold's 3.5..6 ns value from 0.8 ns on, within 0.006% from 1.0 ns, 0.03% low at 0.4 ns |
| ss, band 2, 0.28 vdd held 150 ns from the operating point | 4.29708 GHz at 5.5..8 ns, 4.29543 at 20 ns, 4.29705 at 140 ns |
| the same with the plates started at 0.12 / 0.15 vdd | 4.29557 GHz at 1 ns, 4.29652 at 20 ns |

The plate start holds the ring flat at ff in band 0. At ss it is too low for band 2 at the
window's bottom (started at bench/loop's ss fit, 0.136 / 0.157 vdd, the ring still rose by
0.018% over 27 ns), and that point reads 0.04% below the ring after 140 ns, while the long form
reads it 0.001% high by chance on its way down and up. Both forms therefore read rings whose
plates still move by a few hundredths of a percent. A window of length T also carries an error
of about 0.05 ps / T from the step grid (the period alternates by 0.05% with the edge's phase
on the grid), which is the 0.005% scatter seen in 1 ns windows at ff and ss. The parameter
file's settle check (each window against the same window 0.5 ns earlier) reads up to 0.019% at
ss, because the early window starts 0.5 ns after the step and catches the end of the bias
settling.

KLU does not help. The ring deck at ff took 20.90 s with KLU and 21.07 s without, and the force
deck at ss 19.49 s against 17.97 s, with the same results.

## Tolerance

- Every table point within 0.05% of the long form. Both forms carry the plates' drift (up to
  0.04%), and the step's own error is 0.15% at 7 GHz for both. Since the short form runs its
  fastest bands with a finer step (docs/notes/osc-bench-early-window.md), bands 0..2 at tt and
  ff read up to 0.17% above the long form, which keeps the coarser step.
- Lock vctrl within 0.5 mV and Kvco at every lock point within 0.5%. Icp, bandwidth and peaking
  at every N whose band and trim agree within 0.5%, and so the rows bandwidth_low,
  bandwidth_high and peaking within 1%.
- Band and trim at every N equal, or the trim one code apart where the calibration's count sits
  on its rounding edge. The trim is round(K P / dK) - 8, with dK two 128-cycle counts of +-1
  pulse, so a table that moves by 0.003% can move the trim by a code when K P / dK lies that
  close to a half-integer. The long form alone does it. Its own table scaled by 1 +- 1e-5 or
  1 +- 3e-5 changes the trim at N = 20, 22 and 23 (tt), 19 (ss) and 24 and 28 (ff), and at
  tt the scale 1 + 3e-5 gives bw_max_mhz 12.576 instead of 12.399. At such an N, Icp moves by
  one trim step (5%), bandwidth by about 5.5% and peaking by about 3%. A row figure then follows
  only if that N is its extreme, and it stays within what the long form gives for the same 3e-5.
- Cold start within one count window (0.128 us), the jitter estimate within 1%, and the monitor
  rows, force_settle_cycles, ring_settle_ns and area the same.

## Agreement

Long form: today's bench from a snapshot copy, with signoff sim on a copy of signoff/balro.toml
whose model bench runs the copy. Short form: the bench as it is now. CPU seconds are user + sys
of the whole signoff sim command on the shared machine, so they scatter by a few percent from
run to run (at ff the short form took 174.5 s before the settle and cin decks lost
pulse_swallow, and 179.2 s after). The exit status is 1 at tt and ff because the ss-only jitter
rows have no value there.

| figure | tt long | tt short | ss long | ss short | ff long | ff short |
|---|---|---|---|---|---|---|
| bw_min_mhz | 11.7162 | 11.7191 | 10.8705 | 10.8883 | 10.5882 | 10.5907 |
| bw_max_mhz | 12.3993 | 12.5709 | 12.3886 | 12.3771 | 13.2229 | 13.2097 |
| peaking_db | 1.46357 | 1.46338 | 1.29859 | 1.29751 | 1.87409 | 1.87382 |
| cold_lock_us (N = 28) | 4.328 | 4.328 | 4.328 | 4.2 | 4.2 | 4.2 |
| cold_lock_max_us | 4.328 | 4.328 | 4.328 | 4.328 | 4.328 | 4.328 |
| jitter_ps | | | 1.5108 | 1.49808 | | |
| mon_freq_err_pct | 0.0710733 | 0.0710733 | 0.0710733 | 0.0710733 | 0.0740454 | 0.0740454 |
| mon_stop_cycles, mon_ferr_cycles, mon_false_flags | 13, 185, 0 | 13, 185, 0 | 13, 185, 0 | 13, 185, 0 | 13, 185, 0 | 13, 185, 0 |
| force_settle_cycles | 81 | 81 | 109 | 109 | 58 | 58 |
| area_est_um2 | 4068.67 | 4068.67 | 4068.67 | 4068.67 | 4068.67 | 4068.67 |
| lock vctrl, worst difference over N | | 0.064 mV | | 0.188 mV | | 0.026 mV |
| Kvco at the lock point, worst over N | | 0.15% | | 0.15% | | 0.09% |
| bandwidth, peaking at equal trim, worst over N | | 0.17%, 0.09% | | 0.16%, 0.08% | | 0.10%, 0.06% |
| trim one code apart | | N = 23 (13 -> 14) | | N = 16, 27 (12 -> 11) | | N = 24 (12 -> 13) |
| ring table, worst point | | -0.028% | | -0.040% | | -0.013% |
| CPU s | 324.7 | 142.8 | 376.1 | 180.6 | 403.1 | 179.2 |

The short form takes 44% (tt), 48% (ss) and 44% (ff) of the long form's CPU time. By function
(wall seconds of measure_times.txt), the ring went from 250 / 221 / 326 s to 87 / 83 / 108 s,
ring_settle and cin from 19 / 18 / 18 s to 7 / 7 / 10 s, and the jitter estimate at ss from 73 s
to 36 s. The rest (pump, pfd, divider delay, force path, leakage) is unchanged.

bw_max_mhz at tt is 1.4% higher in the short form because the trim at N = 23 moved from 13 to
14. There the table gives K P / dK = 21.469 (long) and 21.463 (short), both 0.03 from the
rounding edge against a count resolution of +-0.36. The jitter estimate moved by -0.8%. The lock
vctrl at N = 28 is 0.19 mV lower, the kicked ring's bias points move with it, and the .noise
spike guard (note "Jitter: one bias point's drain-resistance noise makes the estimate 19 ps")
replaced one point in the long run and none in the short one (ring_bias 0.945 against
0.924 ps). The ISF run with the prescaler alone gave the same jitter_ps to six digits as the one
with the whole divider at the same lock point. ring_cin_f moved by -0.07% to +0.04% with the
prescaler-only cin deck, and force_settle_s by 0.2 ps at most.

## Fault 1

tests/faults/pump_mirror_half.patch was applied with patch -p1 to a copy of blocks/ in
build/h_model/fault, and a copy of signoff/balro.toml read its cells from there
(schematic = "build/h_model/fault/blocks/{cell}.sp") and ran the short bench. At tt it gave
bw_min_mhz 23.45 and bw_max_mhz 24.83, so bandwidth_high (at most 16 MHz) fails (147.5 CPU s).

## Running either form

    signoff sim signoff/balro.toml model --corner tt                      # short form
    BALRO_MODEL_LONG=1 signoff sim signoff/balro.toml model --corner tt   # long form
    make blocks CORNER=tt                                                 # parameter file, short form
    BALRO_MODEL_LONG=1 make blocks CORNER=tt                              # parameter file, long form

Both forms write all 16 bands, so make blocks reads the file back whole (balro_model params)
with either. The long form of the present bench at tt gave the same parameter file (apart from
its header) and the same model figures as the snapshot of the old bench.

## Runs

Every run is `signoff sim <copy of signoff/balro.toml> <bench> --corner C` from /work/main on
2026-12-21, schematic blocks (netlist md5 bc7606556d12, 28ce3479d61e with the fault), the
copy's bench pointing at a snapshot of the bench files in build/h_model.

| run | bench, corner | start (UTC) | CPU s |
|---|---|---|---|
| long form (snapshot of the bench before this change) | model, tt | 19:26 | 324.7 |
| long form | model, ss | 19:34 | 376.1 |
| long form | model, ff | 19:23 | 403.1 |
| short form | model, tt | 19:54 | 142.8 |
| short form | model, ss | 19:54 | 180.6 |
| short form | model, ff | 19:58 | 179.2 |
| short form, fault 1 applied to a copy of blocks/ | model, tt | 19:58 | 147.5 |
| short form, bench/blocks | blocks, tt | 20:02 | 138.3 |
| long form of the present bench (BALRO_MODEL_LONG=1) | model, tt | 20:02 | 318.0 |
