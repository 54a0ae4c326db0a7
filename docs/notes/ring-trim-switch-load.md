# ring: source-side trim switches made code 64 run 9% fast

## Seen
The first fine trim put each bit's switch between the units' sources and vss (vdd on the pmos
side), four fins a unit. The stage's DC source and sink currents at code 64 were within 1.5% of
today's stage at ss -40 C over the window (hand deck of one stage with ring_bias, 18:41 UTC). On
the ring, code 64 ran at 10.395 GHz against today's 9.534 GHz at band 0, window top, ss -40 C
(+9.0%), and 1.686 against 1.642 GHz at band 15, window bottom (+2.7%). Schematic, hand deck of
both rings side by side (build/char/tr.sh), 2026-12-22 about 18:49 UTC.

## Cause
With the switch at the source, an off unit's channel stays on (its gate is vctrl, vbn or vbp)
and hangs the whole long gate on sn or sp. The units are 140 to 200 nm long, so their gate area
for a given current is about twelve times that of a 40n fin. The extra capacitance on the
virtual rails shares charge with the output at each edge, which speeds the ring most where the
load is lightest (band 0).

## Fix
The switch moved to the drain side (sn or sp to the units' drains), so an off unit sits behind
an off switch, and shrank to one fin a unit. Band 0, window top, code 64: 9.889 GHz with four
fins a unit, 9.574 GHz (+0.4%) with one (same deck, 18:53..18:55 UTC).
