# trk_cmp: kick on vctrl with the pair on the pins

## Seen
The first cut of blocks/trk_cmp.sp had the pmos pair's gates straight on in and ref (pair
8 fins at 120 nm, no cancellation). A scratch deck with both comparators on one vctrl node as
in balro.sp (loop filter as load, vctrl at 0.48 vdd held by 100 MOhm, taps behind their
Thevenin resistance, clk from ref_buffer) read 0.37 mV peak to peak on vctrl at tt, 25 C
(schematic, 2026-12-22 about 18:20 UTC). vctrl rose by 0.36 mV as the pair turned on at the
falling edge and fell back at the reset, so a single comparator was near the 0.2 mV limit, and
ff (cfac 0.9) would have been over it.

## Cause
The pair is off during the reset (s about 0.4 V, drains at vss) and fully on after the
decision (s and both drains at vdd). Its channel charge, about 0.5 fC, is drawn from in and
ref at every decision and returned at every reset. On vctrl it lands on C2 (1.48 pF) first,
because Rp*C2 (4.4 ns) is much longer than the pulse.

## Attempts
- A copy of each input device with drain and source on rst (the pair's channel present while
  the copy's is not): the net charge cancelled to 0.03 mV, but the copy lost its channel within
  the 20 ps fall of rst while the pair's channel formed over about 0.25 ns as s and its drains
  rose, which left a 0.2 to 0.3 mV spike.
- Splitting the copy (5 fins on rst, 3 on the inverse of each drain) and slowing its drive gave
  0.21 to 0.32 mV and several stopped transients, so the copies were dropped.

## Fix
Each input goes through its own RC filter (200 kOhm, 50 fF, both times the corner's factors)
before the pair's gate. The charge comes and goes within the 0.5 ns pulse, so only a few percent
of it passes the 10 ns filter, and the gates carry the rest in common mode. Both inputs have the
same filter, so the kick adds no offset. The bench's kick figure (both comparators, largest of
vctrl at 0.38, 0.48 and 0.58 vdd) is listed in docs/notes/trk-cmp.md.
