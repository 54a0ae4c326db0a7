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

## Fix
The pin is driven by the reference generator's output stage (an inverter of 4/4 fins), as in
bench/pfdcp, and the kick deck starts every output latch with .ic (q low, qb high), which holds
them only through the operating point. The offset decks need no .ic: with .ic on their one latch
the operating point logged a singular matrix warning before gmin stepping found it, and without
it they ran through at every corner.
