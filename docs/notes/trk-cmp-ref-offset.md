# trk_cmp: a nominal offset from the ref pin's source resistance

## Seen
A ramp of in against ref (scratch deck, tt 25 C, first cut with the pair on the pins) turned out
to 1 at in - ref = +7.7 mV on the seed-free comparator, where symmetry gives zero.

## Cause
in was on vctrl, with C2 and the filter, but ref sat behind the vth tap's Thevenin resistance
(1.24 kOhm) with only a wire load. The pair's kick current (tens of microamperes for some ten
picoseconds) dropped across that resistance at the moment of the decision, so ref moved by
several millivolts and in did not.

## Fix
The input filters of docs/notes/trk-cmp-kick.md: each gate sees the same 50 fF behind 200 kOhm,
whatever drives its pin. The seed-free threshold of the trkcmp bench is 0.16 mV, which is the
bisection's first step (0 to 0.31 mV).
