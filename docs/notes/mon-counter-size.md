# mon_counter: too many devices for the whole-loop transient

## Seen
The first mon_counter (a synchronous binary counter b[4:0] plus a register of Gray outputs taken
from gray(b): ten static master-slave flops with NAND/NOR reset, three AND2 and seven XOR2) held
312 transistors, a third of the 932 devices of the whole transistor loop, whose transient runs at
15-35 s per ns and must cover 230 ns. A 10 ns transient of the counter alone at 1.75 GHz (tt, the
gray bench's sources and loads, `tran 2p 10n 0 2p uic`, one thread) took 42 to 49 s over three runs; the gray bench
at tt (`signoff sim signoff/balro.toml gray --corner tt`) took 8 min 51 s.

## Cause
A Gray counter built as binary counter + Gray register pays twice for the state (ten flops) and
for the next-state logic (carry chain and XORs), all at the clock rate.

## Fix
A ripple chain of five toggle stages, each two static latches in a loop with one inversion (a
2-bit Johnson counter): stage -1 clocked by clk gives b0; stage i clocked by b(i) gives g(i) from
the latch that moves at the rising edge of b(i) and b(i+1) from the one that moves at its falling
edge; stage 3's second latch is g4. Every count moves one latch that drives an output, straight
from its inverter, with no next-state logic. Clocked keepers on every latch, reset through the
stage -1 clock (ck = clk | rst) and one device on the opaque latch of each stage. 103 transistors.
The same 10 ns transient: 13 to 15 s over three runs. The gray bench: 2 min 47 s at tt, gray_errors = 0 at tt, ss
and ff. Outputs now lag the clock by 2 (g0) to 5 (g4) latch delays: at 3.5 GHz, 55 to 108 ps at
ss, 30 to 59 ps at ff, against the bench's reading 0.85 periods (243 ps) after the edge; the
order of two counts holds while 3 latch delays stay under one period (g3 minus g0: 45 ps at ss).
Those figures come from a probe deck (the signoff header of the corner, the kit INVx2 clock
driver, the bench's output loads, 3.5 GHz, `tran 1p 24n`, threshold crossings of every output
read against the preceding rising edge of clk). The same deck asserts rst again at 12.05 ns, in
mid-count, and releases it at 12.12 ns while clk is high: at tt, ss and ff the code goes once to 0
(one bit, 7 -> 0) and counts 1, 2, ... from the next rising edge, each step +1.
