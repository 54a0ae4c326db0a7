# loop: a larger maximum step on the whole-loop deck stops at its start

We tried to cut the loop bench's CPU by raising the transient's maximum step from 2.8 ps.
The deck was the first run of the loop bench at tt (first_tr.sp of the CI run of 2dde8d8, 18.5 ns,
reference held low), run by hand with the sign-off's start-up file, 2026-12-23 00:58..01:50 UTC,
beside other runs.

| change | result |
|---|---|
| `.tran 5p`, `8p`, `14p` (print step and maximum step) | stops at 70 ps, 'timestep too small' |
| `.tran 2.8p 18.5n 0 5p` and `0 7p` | stops at 70 ps, 'timestep too small' |
| `.tran 2.8p 18.5n 0 4p` | runs; 6,222 points against 7,175, 227 against 220 CPU s; the ring reads 6.9956 against 7.0005 GHz, the first fb edge 9 ps later |
| `trtol=14` and `trtol=30` at 2.8 ps | output identical to the last digit; the CPU differed only with the load beside it |

Cause: most time points are already shorter than the maximum step (breakpoints of the logic's
bridges and the ring's edges), so 4 ps buys nothing, and a larger step meets the first edges of
the start-up at 70 ps with too long a step. Fix: none; the deck keeps 2.8 ps, the step of the
model's ring table (docs/notes/measure-ring-step.md).
