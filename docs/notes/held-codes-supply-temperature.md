# Held band and trim leave the pump's window after a supply or temperature change (issue 29)

## Seen
Issue 29's runs (made by the session that filed it; not repeated here): band and trim from the RTL's
cold start around the loop model at the calibration condition, then the ring on transistors
(schematic, estimated wire loads, vco into 30 fF) at a new condition, the held band's lock point
read against the window 0.28..0.68 vdd. Out of the window: ff -40 C calibrated at 0.735 V and run at
0.665 V (N = 22 and 28); tt calibrated at -40 C and run at 125 C, and the reverse; ff from -40 C to
125 C; ss between its temperature ends at N = 28 (the model's ramp shows this too, run RA-ss). Held:
tt from 0.70 V to either supply end, ss from 0.665 V to 0.735 V, ff at N = 16. The documents had
named the ss case only.

## Cause
Calibration picks band and trim once, at start-up, and holds them. The ring's frequency moves with
supply and temperature by more than the part of a band's window that is left on one side of the lock
point, and nothing moves the band or the ring's current after lock.

## Fix
The tracking path (comparators trk_cmp and the ring's fine trim, pending temp-tracking and
fine-trim) is the fix, and it waits for the trim. Until then the datasheet (sections 5 and 11), the
README and signoff/pending say that a supply or temperature change after calibration can take vctrl
out of the window at every corner. Outside the window no row is measured. A loop that loses lock
there re-acquires by itself, and its last attempt is a whole cold start, which calibrates again at
the new condition (datasheet section 7).
