# trkcmp bench: stopped transients at the clock input and at the output latches

## Seen
- The kick deck with the reference pin driven from an ideal pulse through 1 kOhm stopped with
  "timestep too small ... trouble with node ckin" at tt, 125 C, 55 ps into the run. A scratch
  copy of it had run through at 25 C.
- With the pin driven by an inverter, the deck stopped again at 53 ps, before any clock edge,
  with the same message. Its operating point had every output latch at its symmetric point
  (q = qb = 0.32 V) for all six comparators, and .nodeset did not move them.

## Cause
The ref pin behind 1 kOhm into the buffer's femtofarads is the stiff node that the loop bench
met (docs/notes/loop-ref-net.md). The latches' symmetric operating point is a second trap: all
six resolve together from an exact balance at the start of the transient.

- With both fixes, the kick deck at ff -40 C stopped at 3.07 ns, just after the first falling
  edge, with "trouble with node ckin" again (trkcmp run at ff, 2026-12-22 19:09 UTC, its
  maximum step 10 ps).

## Fix
The pin is driven by the reference generator's output stage (an inverter of 4/4 fins), as in
bench/pfdcp, and the kick deck starts every output latch with .ic (q low, qb high), which holds
them only through the operating point. The kick deck's maximum step is 5 ps, as in the offset
decks, which never stopped: the same ff -40 C deck then ran through (kick 0.046 mV, 25 CPU s
against about 15 at 10 ps). The stop at 10 ps is not understood beyond that. The offset decks need no .ic: with .ic on their one latch
the operating point logged a singular matrix warning before gmin stepping found it, and without
it they ran through at every corner.
