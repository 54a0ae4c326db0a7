# loop: the divider's first period after a short reset at power-up was short

## Seen
Transistor run of bench/loop at tt (`signoff sim signoff/balro.toml loop --corner tt`, tran.sp),
rst_n released 0.2 ns after power-up: fb rose at 0.339 ns, 0.09 ns after the release, and again
at 3.151 ns, 2.81 ns later (about 20 VCO cycles, not 28); every later period was 28 cycles. The
reference, aligned 10 degrees ahead of the first edge, then met a feedback edge 1.08 ns early,
and the run was not the specified start. The divider alone (run folder deck: prescaler45,
pulse_swallow and divider.sp, rst held from the operating point and released at 0.26 ns, P = 7,
S = 0, 7 GHz in) rose first at 0.83 ns and then every 4.0 ns, 28 VCO edges a period
(`balro_meas count`).

## Cause
In the loop deck the logic's outputs come from d_cosim, which gives 0 on every output at the
operating point and for its first 30 ps: the divider starts from an operating point with
div_rst low and P = 0, and the ring starts at the same moment from its kick. The reset that then
lasted 0.2 ns left the counter in a state other than its reset state (not traced further).

## Fix
The test controller holds rst_n low for 2 ns after power-up (bench/loop, TREL). With that the
first feedback period was 4.16 ns, a full period (run folder copy of the deck, reference held
low, 12 ns). The divider's own reset from an arbitrary state is a case for the crossings step
(signoff/pending: crossings).
