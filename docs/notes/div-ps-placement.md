# div: S changes placed for the wrong modulus cycle (periods 18 and 29 for 19 and 28)

## Seen
First run of bench/div.sp (P and S stepped in one transient, N = 16, 19, 27, 28, one fb period
each), tt 25 C, 2.5 GHz and 10 GHz alike, with S changed 2 input cycles after the fb edge that
starts its period: periods of 16, 18, 27, 29 input cycles (expected 16, 19, 27, 28): two count
errors. A dump of mc, pck and fb at 10 GHz showed the period after S = 0 -> 3 with two /5 cycles,
and the first prescaler cycle after S = 3 -> 0 still /5.

## Cause
The bench, not the divider. In prescaler45 (same state machine as the first cut) mc is sampled
at the input edge that ends a prescaler cycle, into q3, and the extra state 001 then lengthens
the next cycle: mc from pulse_swallow's state c sets the length of the cycle after c. So a
period k lasts 4 P_k + 2 s1_k + s0_(k-1), where s0_(k-1) is s0 at the last edge of period k-1:
s0 changed after the fb edge reaches one period late. With S constant every period is 4P + S.

## Fix
bench/div.sp changes P and s0 for period k eight input cycles after the edge e_(k-1) (mid
period k-1) and s1 two input cycles after e_k. The same run then gave 16, 19, 27, 28 at 2.5 GHz
(cycles 16.004, 19.006, 26.995, 28.001) and at 10 GHz, and mon_counter's Gray reading 29.
