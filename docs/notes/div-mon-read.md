# div: the monitor counter read one count behind at ff 125 C

## Seen
`signoff sim build/div/balro.toml div --corner ff` (2026-12-21 05:11..05:22 UTC), sweep at
1.1 times the ring's top at ff 125 C (18.2 GHz in, pck 4.55 GHz): the divider counted every
period right, but mon_counter's Gray reading two input cycles (110 ps) after the last fb edge
was 11111 (count 21) against 11101 (count 22): div_mon_errors = 1. At 1.25 times the top
(20.7 GHz) and at every other corner and temperature the same reading was right.

## Cause (open)
First taken for a read made too early: fb rises some tens of picoseconds after the pck edge that
loads pulse_swallow, and count 22 moves g1, three latch delays down mon_counter's ripple chain;
two input cycles after fb is about half a pck period after the edge, while mon_counter is
designed to be read 0.85 of a period after its edge (its header).
But with the read moved there (next section) the rerun (`signoff sim build/div/balro.toml div
--corner ff`, 05:22..05:33 UTC) read 11111 again at the same point, while 3.4 input cycles of
ff is far more than three latch delays: the counter is one count behind, not late. Not
established; the likely cause is the release of div_rst (a 20 ps ramp at 0.3 ns) falling close
to a pck edge (pck runs on under reset), so that pulse_swallow takes that edge as its first and
mon_counter does not; it depends on the phase, which is why 20.7 GHz reads right. Not rerun with
a waveform dump for lack of time.

## Fix (bench, partial)
bench/div.sp reads the Gray outputs 3.4 input cycles (0.85 of a /4 prescaler cycle) after
the pck rising edge that made the last fb edge, measured in the same run. The figure stays a
report (div_mon_errors; mon_counter belongs to the monfe bench). To do: place the release of
div_rst mid-way between two pck edges (from the first run's pck edges) and rerun ff 125 C at
18.2 GHz; if it still reads 21, the counter misses an edge (for its owner).
