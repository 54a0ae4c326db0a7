# osc: the osc bench reads band 0's top 2.6% above the running ring

## Seen
Design review M6: the model's ring table reads band 0's top 2.3..2.7% below the osc and tuning
benches at every corner (ss 8.179 against 8.410 GHz), while band 15's bottom agrees to 0.1%.

## Cause (found; not mended yet)
The osc bench measures each point over rising edges 2 to 5 of out, about 0.2 to 0.6 ns after the
ring starts from its operating point, and the ring runs fast there. A VCO deck at ss (the loop
bench's VCO deck: band 0 through 1 kOhm, the divider on the clock tap held in reset, cload on
out, vctrl held at 0.68 vdd = 0.4522 V by a source, 1 ps step, 150 ns; run by hand with the
start-up file of a loop run, 2026-12-21 20:25 UTC), the frequency of out in windows:

| window (ns) | 0-0.5 | 0.5-1.0 | 1.0-1.5 | 1.5-2.0 | 2.0-2.5 | 10-20 | 100-150 |
|---|---|---|---|---|---|---|---|
| f (GHz) | 8.586 | 8.262 | 8.223 | 8.211 | 8.205 | 8.193 | 8.1946 |

The running ring is at 8.195 GHz; the model table's 8.179 GHz is 0.2% below it, the share its
2.8 ps step costs (docs/notes/measure-ring-step.md). The osc bench's window catches the first
nanosecond's excess, about 2.6%. Band 15 at the window bottom runs four times slower, so its
window lies later in the start-up and agrees. The bank's floating plates (docs/notes/
loop-plate-start.md) move this point by only 0.02% from 10 ns on; the excess is the ring's own
start from its operating point.

## Fix (issue 15)
Measure each osc point after the start-up has decayed (from about 2 ns the excess is under 0.15%),
or start the ring's inner nodes at their running levels; either costs osc bench CPU, which the CI
budget must hold. The range rows keep their margins with the lower figure (range_high at ss
125 C: 8.19 GHz against 7.0).
