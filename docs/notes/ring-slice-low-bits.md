# ring: pull-down-only low trim bits made step 63 to 64 negative at band 15

## Seen
To save devices, the trim's bits 0 to 2 first added units to the base's pull-down only (vctrl,
vbn and the nmos floor, no inverter). With two 40n fins a unit, the step from code 63 to 64 was
+0.15% at band 0, window top, and -1.2% at band 15, window bottom, ss -40 C. With one fin it had
been +1.7% at band 0. Schematic, hand deck (build/char/tr.sh), runs b and c, 2026-12-22
20:30..20:37 UTC.

## Cause
A unit on the pull-down shortens one of the two edges of a stage. Its share of the period
depends on vctrl and on the band, while a slice scales both edges. No unit size matches the
slice of bit 3 at both window ends, so the major steps cannot be held positive and small.

## Fix
The low units sit on both sides, as long fins on every current-setting gate of the base (vctrl,
vbn, nmos floor, vbp, pmos floor), with an inverter for the pmos side. This costs 15 more
devices a stage. The unit lengths were then shortened in steps until the 63 to 64 step came out
positive at both window ends (runs d to g).
