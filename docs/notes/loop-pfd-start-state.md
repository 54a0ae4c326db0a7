# Loop bench: the detector's flops started set

Seen: the CI run of 6952cbe (2026-12-21, .ci/run on a clean clone, started 06:34 UTC): the loop
bench's transistor run at tt and at ss failed its own check, 'transistor run corrects with the
wrong sign' (tt: vctrl -40.8 mV in 10 cycles, phase error 110.8 -> 354 -> 868 -> ... ps, wrapping;
ss the same). The count was right (28 VCO edges in every period).

Cause: a hand rerun of the CI's tran.sp for 21 ns with up, dn and the flop nodes saved (in /tmp):
dn was high from t = 0, set by the operating point. The first reference edge only cleared it
(up and dn both high for an instant: reset), and the fb edge 110 ps later then set dn again and
held it for the rest of the cycle; every cycle after went the same way, so the pump sank nearly
all the time. A three-state detector that starts in a wrong state acquires only after a cycle
slip, and the bench's 10 cycles show the wrong sign. The kit flops of the PFD before this change
happened to settle reset in the operating point; the own flops (docs/notes/loop-pfd-kit-flop.md)
do not.

Fix: bench/loop holds the detector's reset node low in every loop deck's operating point
(.ic v(xip.xpfd.rstn)=0 with QN high: up and dn low), released as the transient starts. Giving
QN alone did not hold: the hand deck with only QN high had dn set again 0.04 ns in (the flops'
inner nodes were left inconsistent), and ran away the same way. With the reset node held, the
same hand deck (17.5 ns, /tmp) starts with up and dn low, and the first two comparisons pump up
(vctrl +3.2 and +3.0 mV): the right sign. The whole bench after the fix: the README. On the chip the pump is off until the sequencer enables
it, and a stale flop state costs at most one cycle slip during acquisition; a reset of the
detector while the pump is off would remove even that (not built).
