# logic: the tracking cases did not lock on a direct drive

## Seen
The first build of the tracking cases (logic_bench, `--only trk_override` and the nine others,
tt parameter file, 2026-12-22 about 18:44 UTC, model) failed every case with "the logic did not
lock on a count of exactly P a cycle". The logic was in SRun with the pump on and no dead_ref,
and MON_COUNT read 3968 where 256 × 7 = 1792 was expected.

## Cause
The cases drive balro_ctrl without the loop model (class Direct), with the prescaler's Gray
count made from a free-running binary count. The Gray code was taken from the whole count and
then cut to five bits, so bit 4 was b4 XOR b5 and the code jumped at every wrap of 32. The
logic differenced a count that was not the one the ring would give, and lock never came.

## Fix
The count is kept modulo 32 first and then turned into Gray code. With that, every tracking case
locks (OVR strap: after about 100 cycles, cold start: at cycle 1050), and the ten cases pass in
the logic bench run that ended at 18:46 UTC (`signoff sim signoff/balro.toml logic --corner tt`, 43 cases,
0 failures).
