# logic: a register written during calibration corrupted the trim (design review M3)

## Seen
The logic bench's new cases, built against the RTL of 9745655 (model/logic_bench.cpp of this
change, rtl/ of 9745655, in a scratch copy of the tree, `build/model/logic_bench --params
tt=tests/cases/params_tt.txt`, 2026-12-22 about 00:51 UTC, model: the Verilated RTL around the
event-driven loop):

| case | write, in the Kvco step | band | trim | lock cycle | undisturbed |
|---|---|---|---|---|---|
| cal_len_mid_kvco | CAL_LEN 0x0485 (Kvco counts of 256), 260 cycles in | 3 | 0 | 1210 | band 3, trim 13, lock 1082 |
| settle_mid_kvco | SETTLE 160, 60 cycles in | 3 | 13 | 1130 | the same |
| trim_k_mid_kvco | TRIM_K 448, 260 cycles in | 3 | 10 | 1082 | the same |

The CAL_LEN write gave trim 0 with no cal_fail and lock flagged, as the review worked out.

## Cause
win_count latched the count length at each count's start, while trim_cal scaled dK, the target
and the fail window with the register's present value, so c_lo was counted over 128 cycles and
c_hi over 256. SETTLE set the second settle, SAcq's wait and the release time, and TRIM_K
entered the trim rule, each as it stood when that step ran.

## Fix
rtl/regs.sv keeps copies of TRIM_K, SETTLE and CAL_LEN that follow the registers while the
sequencer is in SInit and hold from the band search on; the calibration reads the copies, the
read port the registers. A write takes effect at the next cold start (RECAL, a new N, OVR
cleared, or the sequencer's own fallback after failed relocks). We chose this over restarting
calibration on a write, because a host that sets several registers in turn would otherwise
restart it once for each. With the fix (`signoff sim build/logic/balro_logic.toml logic`,
2026-12-22 00:58 UTC, build/signoff/balro_logic.sim.logic/spec/logic/tt, model) the three cases
give the undisturbed band, trim, step cycles and lock cycle, read back the written value, and
after RECAL show the new value in force (Kvco step 773 cycles against 517, release 120 cycles
later, trim 10 for K = 448).
