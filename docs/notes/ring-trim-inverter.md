# ring: a one-fin inverter on bit 6 made step 63 to 64 a 1.0% step

## Seen
Each bit's complement (for the pmos switch and the pmos floor unit) came from a one-fin
inverter. At ss -40 C, band 15, window bottom, f went from 1.63193 GHz at code 63 to
1.64838 GHz at code 64 (+1.0%), while the stage's DC current rose 0.40% over the same step.
Measured again over rises 6 to 10 instead of 2 to 6: 1.63192 and 1.64833 GHz, so the start-up
was not the cause. Schematic, hand deck build/char/tr.sh and tr2.sh, 2026-12-22 19:13..19:17 UTC.

## Cause
Bit 6's complement drives 64 fins of pmos switch and 64 long fins of pmos floor unit. Through
their gate-drain capacitance the node follows sp, and a one-fin inverter (about 20 kOhm at ss
-40 C) holds it with a time constant of a few hundred picoseconds, comparable to band 15's
period. Bits 0 to 5 see a small load on the same inverter, so the bits were no longer binary in
the ring, though they were at DC.

## Fix
The inverter grows with its bit from bit 3 (2, 4, 8 and 16 fins for bits 3 to 6). Step 63 to
64 then measured 0.28% at band 0, window top, and 0.33% at band 15, window bottom (same deck,
19:27..19:31 UTC). The same hazard applies to the ft nets themselves: the logic's driver of ft6
sees about 20 fF, so its output resistance should stay near the 1 kOhm used on the benches.
