# ring: trim hand deck stopped at vbn at the initial time point

## Seen
The trim's hand deck (both rings side by side, the second attempt's build/char/tr.sh) stopped
on 'timestep too small, initial timepoint, trouble with node xv.vbn' at ff -40 C, window top,
code 64, twice (2026-12-22 21:00..21:06 UTC), and once more at ss -40 C, band 0, window top,
code 64 with today's ring unpowered (2026-12-23, run d0, 01:57 UTC). Gmin and source stepping
had failed before it, and every node of the operating point was nan. The same point ran in other
decks of the same stage, so the failure moved with unrelated changes.

## Cause
The deck gave the operating point no first guess for vbn and vbp. At the window top vbn sits
near vdd on a source follower whose load runs into triode, and Newton found no solution from the
zero start. The osc bench met the same failure at ff -40 C when ring_bias got its follower, and
has given .nodeset guesses for vbn and vbp since (ring-osc-bench-start.md). The hand deck never
had them. The trimmed stage's off slices add nodes whose only DC path is a switched-off device
and rshunt, which makes the start harder still.

A second difference from the osc bench was found at the same time. The hand deck left the bank's
floating bottom plates at band 0 to start at 0 V, and today's ring read 9.5336 GHz at band 0,
window top, ss -40 C, against 9.3376 GHz on the osc bench.

## Fix
The deck (build/t3/tr4.sh) now carries the osc bench's .nodeset for vbn and vbp of both rings and
holds the off plates at their running levels (plate_low 0.12 and plate_high 0.15 of vdd), as the
osc bench does. Today's ring then read 9.3673 GHz at that point, and every point of the third
attempt's runs at ss -40 C and ff -40 C started, the ff window top included.

One point still stopped: ss 125 C, band 0, window bottom, code 64, at node xv.xs1.sp with both
rings powered (2026-12-23, 02:52..03:02 UTC). Today's ring alone in the same deck stopped there
too, at node vdd, so the trim is not its cause. It started with the vbn guess 0.20 V above vctrl
in place of 0.26 V (03:17 UTC), which is closer to the follower's shift when hot. The start stays
sensitive to the first guess, as the osc bench's start was (ring-osc-bench-start.md). The osc
bench has not been run with the trimmed stage.
