# ring: slice switches beside the core made code 64 run 12% slow

## Seen
The first slice design put each slice's switches between its core inverter and its own source
nodes, one switch fin for each core fin. Code 64 ran at 8.407 GHz against today's 9.534 GHz at
band 0, window top, ss -40 C (-11.8%), and at 1.548 against 1.642 GHz at band 15, window bottom
(-5.7%). Its Kvco/f at band 0 was 0.125 against today's 0.134. Twice the switch fins gave -8.5%
and -3.6%. Schematic, hand deck of both rings side by side (build/char/tr.sh), runs a and b,
2026-12-22 20:27..20:34 UTC.

## Cause
Two effects add up.

- The switch's resistance is in series with the slice's core, so a slice is weaker than the
  base, most at the window top where the core's resistance already sets part of the delay. The
  fine ratio of code 64 fell for the same reason.
- The off slices (21 of 88 shares at code 64) keep their core drains on the output. This extra
  capacitance costs most at band 0, where the fixed load is lightest.

## Fix
The switches moved to the sources of the tuned devices (nmos and pmos), with twice their fins,
and the floors of a slice are gated by the bit itself. The core of a slice then sits on its own
source nodes exactly as the base does. Code 64 came to -7.2% and -2.4% (run c, 20:33 UTC). The
rest is the off slices' drain capacitance, which was taken back from the fixed load: Cfix went
from 72 fF to 63.5 fF (run e, 20:38 UTC: -0.26% and -0.75%).
