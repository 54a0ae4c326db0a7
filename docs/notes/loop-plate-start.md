# loop: at ss the whole transistor loop disagreed with the model by 32%

## Seen
The loop bench as `make loop` ran it (the whole loop on transistors, 48 cycles after a 10 degree
step) at ss on 9c69384 with the lock limits of issue 9 copied (`signoff sim` of a copy of
signoff/balro.toml, bench loop_full, 2026-12-21 18:33 UTC, 365 s): agree_settle_pct 32.68 and
agree_peak_pct 32.17 (limit 20), as design review M10 found. The transistors undershot to
-20.6 ps where the model turned at -14.5 ps, and were still at -9.8 ps after 48 cycles.

The output's frequency over each reference period against the mean vctrl of the same period,
read from that run's tran.txt against the bench's quadratic fit of the ring (five settled
transistor points), ran 0.7 MHz below the fit in the first cycle and 1.4 MHz above it from about
60 ns on. The ring was drifting, not the loop.

## Cause
The bank's floating plates. A bank capacitor whose switch is off leaves its bottom plate on the
off switch alone, which holds the capacitor's voltage (out - x) only through its leakage and its
reverse conduction below ground. The operating point puts every plate at 0 V; from there the
plates take about 100 ns at ss 125 C to reach their running level, and the ring's frequency
moves meanwhile. VCO runs at ss, band 0 (all four bits off), vctrl held at 0.3065 V by a source,
2.8 ps step (decks made from the loop bench's VCO deck, run by hand with the run's start-up file):

| run | what it shows |
|---|---|
| 80 ns, the divider held in reset, and the same with it released at 12 ns | the same frequency in every 4 ns window within 0.05 MHz: the divider's start is not the cause |
| 200 ns from the operating point | mean(out - x) of the plates 0.016 -> 0.095..0.098 V, with a time constant near 20 ns; f over 10 ns windows 6.9989 GHz at 10-30 ns, 7.00076 GHz from 110 ns on (+0.027%) |
| 60 ns from settled plates (below), vctrl stepped +3 mV at 12 ns | f flat within 0.15 MHz before the step; +27.1 MHz at once and no slow part after it (9.04 GHz/V) |

The old bench measured the preset over 8-12 ns of a 12 ns run and released the loop at 12 ns, so
the ring was still on its way (the preset read 6.99937 GHz) and ran 2 MHz faster over the next
60 ns, about 5 ps of phase that the loop had to take out. At tt and ff the calibrated bands have
fewer bits off (band 3 and band 7), and the plates move less in the run.

With the start mended (below) the ss run agreed within 16.4 / 17.7% (loop bench at ss on the
work tree of 19:10 UTC, 435 s). The rest came from the detector: the transistor detector's zero
at ss is -1.79 ps (the bench's detector run), while the model's detector, from its pump tables and
reset overlap alone, settles at -0.23 ps (balro_model step over 400 cycles). The two
trajectories then ran about 2 ps apart in the tail. The model given that zero (below) against the
same transistor run: settle 116.3 against 118.4 ns (1.8%), peak 14.6 against 15.6 ps (6.4%).

## Fix
- bench/loop starts every VCO run and the loop run with each off bit's plates at their running
  level, as they stand on the chip after the microseconds that the sequencer runs the ring in its
  band: for each stage and off bit, the start of out - x from which the plate does not drift over
  3..9 ns, found by secant steps on 9 ns VCO runs (two guesses, their line, one more run and the
  line through the nearer pair), and checked by a fourth run (plate_drift_uv_ns: 34 uV/ns at most
  at ss, where the operating-point start drifted by 0.5 mV/ns). The preset is then measured on a
  ring that no longer drifts.
- The model's detector takes the measured zero: an optional parameter `det_zero Z T V` (the zero,
  the trim and vctrl where it was measured), which the loop bench writes from its detector run,
  gives the dn output a skew so that the model settles at the same zero (model/pfd.h; tested in
  model/tests: a loop settles at +3 and -2 ps as given).
