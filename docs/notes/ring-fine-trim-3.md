# ring: fine trim of the stage current, third attempt (slices for every bit)

This is the third of the trim's recorded attempts. Every bit is now built of whole 40n stage
slices, and the base carries the same source switches as a slice. At ss -40 C code 64 is within
1% of today's ring at all four checked points, every measured step is positive and all but one
(31 to 32, +0.52%) are at most 0.5%, and Kvco/f at codes 0 and 127 is within 5% of code 64's.
The reach up misses +21% at band 0 at every corner (by 2.4% at the window top at ss -40 C). At
ss 125 C and ff -40 C Kvco/f at band 0 moves by up to 9%, and at ff -40 C code 64 is up to 2.9%
slower than today's ring. ring_stage and vco on the branch h-ring3 carry it.

## Design
Today's stage is cut into 88 shares (one share is one 40n fin of Nsn, Nsb and Nfn), as in the
second attempt. A slice is a scaled copy of the whole stage (core, the three tuned devices, both
floors) with nmos and pmos switches at the sources of its tuned devices and its floors gated by
its port.

- The base is 67 shares, always on. It has the same source switches as a slice, gated by the
  supplies, so that base and slices degenerate alike.
- Each stage has seven slices of 1, 1, 2, 3, 5, 10 and 21 shares on its ports ft0..ft6. vco
  shares them out among the code's bits so that bit k switches exactly 2^k shares of the ring
  (table below). One code step is then one share in one stage, a third of a share of the ring
  on average, about 0.38% of code 64's current. Every step is made of the same 40n devices as
  the stage, so it follows the stage over corners and temperature.
- The switches have 16 times the fins of the devices they serve (nmos 32, pmos 64 a share).
- Code 64 is 265 shares of the ring against today's 264. Cfix went from 72 fF to 66.5 fF to take
  back the off slices' drains at code 64.
- ring_bias is unchanged.

| code bit | stage 1 | stage 2 | stage 3 | shares |
|---|---|---|---|---|
| ft6 | slice 6 | slices 6 and 0 | slice 6 | 64 |
| ft5 | slice 5 | slice 5 | slices 5 and 2 | 32 |
| ft4 | slices 3 and 4 | slices 3 and 4 | | 16 |
| ft3 | | | slices 3 and 4 | 8 |
| ft2 | slice 2 | slice 2 | | 4 |
| ft1 | slice 1 | slice 1 | | 2 |
| ft0 | slice 0 | | | 1 |

Stage 3's slices 0 and 1 are tied off and only load its output. At code 127 the stages carry 43,
43 and 41 trim shares.

| part | devices a stage |
|---|---|
| base source switches | 2 |
| seven slices (core 2, tuned 3, switches 2, floors 2, inverter 2) | 77 |
| added in all | 79 |

The second attempt added 71 devices a stage. The switches are large: the base's are 2144 and
4288 fins of 20 nm against 244 and 305 fins of core.

## Sizing runs
All runs are hand decks, schematic, at ss -40 C unless named, 2026-12-23. The deck of the
second attempt (both rings side by side, f over four periods on out) was given the osc bench's
first guesses for vbn and vbp and its held bank plates at band 0 (see the start failure below).
Today's ring reads 1.7% slower at band 0, window top, in the new deck (9.3673 against 9.5336
GHz), closer to the osc bench's 9.3376 GHz.

- Ideal scaled stage (01:47 UTC, build/t3/ideal.sh, the second attempt's deck): today's stage with every fin scaled to 64,
  88 and 112 shares and no switches, band 0. Kvco/f moved by +0.5% and -0.4% from the 88-share
  stage's. With every conductance scaled, f separates into a factor of vctrl and a factor of the
  code, even though Cfix, the bank and the buffers do not scale. Its reach was -20.0% and
  +16.7% at the window top for -27% and +27% of current, because the stage's own capacitance
  scales too.
- Runs d0 to d4 (01:57..02:21 UTC, band 0, codes 0, 64 and 120, the second attempt's deck): the
  second attempt's stage gave Kvco/f +7.9% at code 0 and -5.2% at code 120 (-7.9% at 127, so the
  long-fin low bits add -2.7%). Its code 64 at the window top stopped at its start in d0 and was
  taken from the second attempt's run g. Switches four times larger moved this to +5.8% and -4.3% (d1). Switches at the tuned
  devices' drains gave +7.4% and -4.5% (d2). The base with the same switches as the slices gave
  +4.2% and -3.4% with switches of twice the fins (d3, code 64 5.1% slow) and +4.8% and -3.8%
  with eight times (d4, code 64 +0.5%). A share of the spread therefore came from the base's
  missing degeneration. The rest stays with the off slices.
- Runs f1 to f3 in the new deck (02:21..02:37 UTC). f1 (switches eight times, Cfix 64.5 fF) met
  every target at ss -40 C but the reach up at band 0 (+19.6% and +20.9%) and code 64 at band 15,
  window top (-1.47%). Two more fins on the base's Nsn moved that point by +0.12% only (f2).
  Switches of 16 times (f3) brought it to -0.10% and band 0 to +1.5%, which Cfix of 66.5 fF took
  back.

A failure met on the way has its own note (ring-trim-deck-start.md).

## Figures
Final design, hand deck build/t3/tr4.sh through build/t3/fin.sh, schematic. Today's ring is
measured in the same deck. Code 0 and code 127 are given against code 64, the steps as the rise
of f from the lower code.

ss -40 C, 2026-12-23 02:40..02:52 UTC (689 CPU s):

| band, window end | today (GHz) | code 64 (GHz) | code 64 vs today | code 0 | code 127 | step 63 to 64 | step 0 to 1 |
|---|---|---|---|---|---|---|---|
| 0, top | 9.3673 | 9.3511 | -0.17% | -20.28% | +18.57% | +0.25% | +0.40% |
| 0, bottom | 7.1437 | 7.0863 | -0.80% | -21.36% | +20.18% | | |
| 15, top | 2.1759 | 2.1649 | -0.50% | -23.96% | +23.49% | | |
| 15, bottom | 1.6418 | 1.6400 | -0.11% | -24.09% | +23.66% | +0.34% | +0.47% |

The major steps at ss -40 C (same deck with today's ring unpowered, 2026-12-23 03:18..03:34
UTC, 892 CPU s):

| band, window end | 7 to 8 | 15 to 16 | 31 to 32 | 95 to 96 | 126 to 127 |
|---|---|---|---|---|---|
| 0, top | +0.34% | +0.30% | +0.38% | +0.28% | +0.23% |
| 15, bottom | +0.39% | +0.40% | +0.52% | +0.42% | +0.28% |

At ff -40 C, band 15, window bottom (same deck, 2026-12-23 03:34..03:42 UTC, 476 CPU s) the
steps 7 to 8, 15 to 16, 31 to 32 and 95 to 96 were +0.41%, +0.41%, +0.53% and +0.41%.

ss 125 C, 2026-12-23 02:52..03:02 UTC (536 CPU s). At band 0, window bottom, code 64 stopped at
its start (below), so that point was rerun alone: code 64 with today's ring unpowered (03:16
UTC), and today's ring alone with the vbn guess 0.20 V above vctrl in place of 0.26 V (03:17 UTC,
after it had stopped at its start too).

| band, window end | today (GHz) | code 64 (GHz) | code 64 vs today | code 0 | code 127 | step 63 to 64 | step 0 to 1 |
|---|---|---|---|---|---|---|---|
| 0, top | 8.2248 | 8.2356 | +0.13% | -19.78% | +17.97% | +0.28% | +0.39% |
| 0, bottom | 6.0053 | 5.9655 | -0.66% | -21.53% | +20.28% | | |
| 15, top | 1.9409 | 1.9357 | -0.27% | -23.78% | +23.34% | | |
| 15, bottom | 1.4033 | 1.4023 | -0.07% | -24.01% | +23.66% | +0.33% | +0.47% |

ff -40 C, 2026-12-23 03:02..03:14 UTC (696 CPU s). Every point started.

| band, window end | today (GHz) | code 64 (GHz) | code 64 vs today | code 0 | code 127 | step 63 to 64 | step 0 to 1 |
|---|---|---|---|---|---|---|---|
| 0, top | 18.0152 | 17.7711 | -1.35% | -18.49% | +16.36% | +0.18% | +0.37% |
| 0, bottom | 13.6455 | 13.2458 | -2.93% | -20.66% | +19.18% | | |
| 15, top | 4.9437 | 4.8877 | -1.13% | -23.70% | +23.11% | | |
| 15, bottom | 3.6826 | 3.6480 | -0.94% | -23.99% | +23.53% | +0.34% | +0.47% |

Kvco/f, taken as (fhi - flo)/(fhi + flo) of a band, same runs:

| corner, band | today | code 64 | code 0 vs code 64 | code 127 vs code 64 |
|---|---|---|---|---|
| ss -40 C, 0 | 0.1347 | 0.1378 | +4.8% | -4.8% |
| ss -40 C, 15 | 0.1399 | 0.1380 | +0.6% | -0.5% |
| ss 125 C, 0 | 0.1560 | 0.1599 | +6.7% | -5.9% |
| ss 125 C, 15 | 0.1608 | 0.1598 | +0.9% | -0.8% |
| ff -40 C, 0 | 0.1380 | 0.1459 | +9.0% | -8.1% |
| ff -40 C, 15 | 0.1462 | 0.1452 | +1.3% | -1.1% |

Band 15 holds Kvco/f within 1.3% everywhere, where the second attempt moved it by up to 4.6%.
Band 0 is within 5% at ss -40 C only. The second attempt gave +7.9% and -7.9% at ss -40 C.

The cost was read on the same deck cut to code 64 at the four points with today's ring
unpowered, ss -40 C, schematic, 2026-12-23 03:14..03:17 UTC: 129.1 CPU s with the trimmed ring
against 27.4 s with today's ring (the same deck with today's ring_stage), 4.7 times. The
trimmed ring alone read the same f as beside today's ring to four digits. The whole deck cost
689 s at ss -40 C, 536 s at ss 125 C and 696 s at ff -40 C. The second attempt measured 89.0
against 23.0 s on its own cut deck (2026-12-22, a different day's machine speed).

## Why the reach up is short at band 0
A binary code makes every step the same share of current, so the largest step in f is the one
from code 0, and it is largest where f follows the current most closely. That is band 15, window
bottom, where f rose by 0.47% for 0.50% of current at ss -40 C (an exponent of 0.94). At band 0,
window top, f rose by 18.6% for +23.8% of current (an exponent of 0.80), because part of the load
there is the stage's own capacitance, which grows with the code. With a step of u shares and
code 64 at 88 shares, the step limit gives u/(88 - 64u) at most 0.5%/0.94, so u is at most 0.35
share and the reach up at most 25% of current. +21% of f then needs an exponent of 0.85 at band
0, against 0.80 measured. The two limits cannot both be met at ss -40 C by a code of equal steps.

- Moving Cfix into the slices, as proposed after the second attempt, would lower the band-0
  exponent further (the ideal scaled stage, whose whole capacitance scales, reached only +16.7%
  for +27% of current). The ideal run shows that the fixed load does not move Kvco/f, so this
  was not built.
- The way out is a code whose steps grow with f, for example a larger step above a code
  boundary, so that the steps near code 127 use the room that the limit leaves them (a step at
  code 127 is about 0.3% of current). That changes the trim's code map and the model's g(code), and
  was not tried.

## What is open
- Reach up at band 0: +18.6% and +20.2% at ss -40 C, +18.0% and +20.3% at ss 125 C, +16.4% and
  +19.2% at ff -40 C (window top and bottom) against +21%. Band 15 reaches +23.1..+23.7%. The
  cause and the next step are above. The reach down (-18.5..-24.1%) is met everywhere.
- Kvco/f at band 0 moves by +6.7% and -5.9% at ss 125 C and +9.0% and -8.1% at ff -40 C against
  5%. The ideal scaled stage holds it to 0.5%, and the switches and the base's degeneration were
  matched (runs d0 to d4), so the rest is laid to the off slices: their cores stay on the output
  and charge their own floating source nodes through devices that do not scale with the code.
  This costs most where the edges are fastest (band 0, ff), as seen. An off slice that does not
  conduct at all needs its core isolated from the output, and the first slice design, with
  switches beside the core, made code 64 12% slow (ring-slice-core-switch.md).
- Code 64 is -1.35% (band 0, top), -2.93% (band 0, bottom) and -1.13% (band 15, top) from today's
  ring at ff -40 C, over the 1%. At ss it is within 0.8% everywhere. Cfix was set at ss -40 C,
  and the cause at ff was not isolated.
- Step 31 to 32 is +0.52% at ss -40 C and +0.53% at ff -40 C, band 15, window bottom, over the
  0.5% (tables above). The ring's f follows the sum of the three stage delays, so a step depends
  on how its shares are spread over the stages: at code 31 the stages carry 12, 11 and 8 trim shares and at code 32 10,
  10 and 12. With delays as the inverse of each stage's shares, this spread alone turns the
  0.43% of current into 0.47%, and the rounded cores of the 10-share slices may give the rest.
  A map that keeps the stages within a share of each other at the major steps is the next step.
  The whole code sweep was not run.
- At code 127 stage 3 carries 41 trim shares against 43 in stages 1 and 2. Its effect on the
  duty cycle was not measured.
- The start: at ss 125 C, band 0, window bottom, code 64 stopped at its start beside today's
  ring (node xv.xs1.sp), and today's ring alone stopped there too (node vdd). See
  ring-trim-deck-start.md.
- The cost: 79 added devices a stage (71 in the second attempt), switches of 16 times the fins
  they serve (the base's 2144 and 4288 fins), and a ring transient at about 4.7 times today's.
- Not run: tt, ff 125 C and the other corners, the osc bench (bench/osc.sp and bench/tuning.sp
  still instantiate ring_stage without ft0..ft6, and the other benches' decks vco without them),
  the model's g(code), the div bench at code 127, the DC sweep of every code.
