# pfdcp: the bench's CPU cost, and its short form

## Seen
In the last clean CI run bench/pfdcp cost 896, 873 and 997 CPU s at tt, ss and ff, about 45 s a
seed, the largest single bench against the 9,000 s of the whole sign-off. With the stock ngspice
(the CI's build, FARM_NGSPICE=0 on the session machine) one seed's transient deck takes 20 to
35 CPU s on a quiet machine and its leakage deck about 2 s, yet the bench spent about 60 s a
seed. Newton iterations, counted with `rusage` on copies of the long form's decks (seed 1):

| corner | operating points | transients | leakage (two sweeps) |
|---|---|---|---|
| tt | 16,104 | 15,760 | 3,639 |
| ss | 16,312 | 17,939 | 3,639 |

## Cause
- The bench ran every seed's transient deck twice: once in the test for a stop, and once more in
  `sim` when that run had gone through. That was half of its CPU time, for the same figures.
- Direct Newton failed in every operating point of the long form's transients (180 of 180 at
  the three corners): the 5000 iterations that itl1 allows were spent, and then dynamic gmin
  stepping (true gmin and source stepping at four points at tt), which starts again from zero,
  found the point. Those iterations are about 40% of a deck's CPU time.
- Each breakpoint of the 4 ps windows restarts the step at a tenth of the spacing with backward
  Euler, about 14 Newton iterations a breakpoint. The windows ran from 20 ps before to 240 ps
  after every rising edge, yet the supply current has settled to 1% of its peak 136 ps after the
  edge at tt, 190 ps at ss and 104 ps at ff (the pump's output current at 118, 164 and 90 ps).
  The falling edges' windows and the two start cycles carry no measured charge.

## Fix
The short form is the bench's default. It keeps the circuit, the draws, the cycles and offsets,
the charge integrals and every figure. BALRO_PFDCP_LONG=1 runs the long form, whose decks are
byte for byte the former bench's (checked at seed 1, tt), now run once each (the same zeros and
leakage at seeds 1 and 2, tt).
- Every deck runs once.
- The transients' operating points start with gmin stepping (`.options noopiter`). itl1 stays
  5000, because it bounds the last Newton solve of gmin stepping (with itl1 = 100 that solve
  failed at ff seed 2).
- The rising edges' windows open 12 ps before the edge (the sources' ramps start 10 ps before)
  and close at 150 ps (tt), 200 ps (ss) and 130 ps (ff), still spaced 4 ps in the used cycles.
  In the two start cycles they are spaced 6 ps at tt and ss. The falling edges' windows are
  spaced 6 ps. Between the windows the step may grow to 200 ps.
- One ngspice session a point. A point whose short deck fails takes the long form's remedies.
  An operating point that fails gets the servo guess of the long form's rerun (ff seeds 8 and 9),
  and a run that stops goes to the long form's deck and then to its 0.5 ps rerun.
  pfdcp_retries counts the points that left the short deck.
- The leakage deck allows 100 direct Newton iterations instead of 500 (the same figures at every
  seed and corner), and at a 125 C corner (ss) it runs one sweep, since the second repeated it.

Per seed 1 the short decks take 1,101 + 9,883 iterations at tt, 1,309 + 12,645 at ss and
5,873 + 10,064 at ff (operating points + transients).

Tried and not kept:
- A 5 ps spacing in the used cycles moved the cycle charges by up to 0.02 fC (0.4 ps) at tt.
- 6 ps in the start cycles at ff stopped 79 ps after the first edge (seeds 2, 6, 18), and 8 ps in
  the falling edges' windows stopped 16 ps after the last falling edge (ff seeds 1, 4, 8).
- noopiter in the leakage deck moved the worst current by 0.0005 nA (ff seed 8).
- The window ends' operating points started from vmid's (a `.nodeset` of every node) took 12
  iterations instead of about 450, but tt seed 10 at 0.28 vdd and seed 7 at 0.68 vdd, whose
  long-form operating points came from source stepping, moved by 0.14 and 0.04 fC.

## Agreement with the long form
Tolerance: every seed's zero at every point within 0.3 ps of the long form's, the slope at vmid
within 2%, dead zone and leakage the same. Both forms ran with the stock ngspice, each corner's
two runs started together (`signoff sim` of a configuration copy whose pfdcp command is a
snapshot of the bench, build/h_pfdcp/).

RESULTS

## Found on the way
- The two unused start cycles do not wash out every start. At tt seed 10, 0.28 vdd, the long
  form's operating point comes from source stepping and cycle 2 carries 0.274 fC, against
  0.135 fC when the same point starts from vmid's operating point, a 3 ps move of that zero.
  The row's figure depends on which homotopy found the operating point.
- The long form's 0.5 ps rerun and its normal deck differ by up to 0.011 fC (0.2 ps) in one
  cycle (ff seeds 8 and 9), so the row's figures carry about 0.2 ps of step-control error.
- signoff voids a run whose output contains "Timestep too small". The long form quoted ngspice's
  line in its rerun message, which passed only because the operating point's message came
  first. Both forms now say only where the run stopped.
