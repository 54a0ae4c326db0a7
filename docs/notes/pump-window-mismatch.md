# pump: up/down mismatch at the window's ends (ss)

## Seen
`signoff sim signoff/balro.toml pump --corner ss` with the first sizing (pmos unit 6 fins at
l = 320 nm, steering transmission gates 8 pmos + 6 nmos fins, servo amplifier inputs l = 40 nm,
tails 1 unit): mismatch_pct_max = 3.92 (limit 2), at the window top (vctrl = 0.68*vdd = 0.452 V):
iup 41.5 uA against idn 43.2 uA. tt gave 0.33 and ff 0.13.
After the first fix (below) ss gave 2.16, now at the window bottom (vctrl = 0.186 V).

## Cause
1. Top: at vdd = 0.665 V only 0.213 V lie between vdd and vctrl. The steering gate dropped 77 mV
   at 42 uA and the pmos source array left saturation; the replica, at half the current through
   half-size gates, did not see the same drop, so the servo matched the wrong pair.
2. Bottom: the servo error vrep - vctrl was 11 mV (log: v(xp.vrep) = 0.1976 V at vctrl = 0.186 V).
   There the nmos input pair of the complementary servo amplifier is starved but not off; its
   output pulls vbp toward its own mirror level, and the pmos half (tail 2.7 uA) needed an input
   offset to outvote it.

## Fix
- pmos unit 6 -> 10 fins (lower Vdsat; area also lowers sigma(Vt) to 1.68 mV a unit);
- steering transmission gates 16 pmos + 12 nmos fins (replica gates 8 + 6);
- servo and buffer amplifiers: inputs l = 80 nm, loads l = 160 nm; servo tails 2 units each.

Result (same command): ss mismatch_pct_max = 1.37, tt 0.23, ff 0.15.

## Still open
ff at 125 C (`signoff sim signoff/balro.toml pump --corner ff --at temp=125`, not a project
corner, a crossing of the margins step): mismatch_pct_max = 2.99 at the window bottom, the same
servo-error mechanism (low thresholds when hot). A rail-to-rail servo with a constant-gm input
(or a level shift of vrep and vctrl into the pmos pair's range) would remove it.
