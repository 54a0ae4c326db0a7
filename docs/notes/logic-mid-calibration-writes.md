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
A write to TRIM_K, SETTLE or CAL_LEN while the band search or the Kvco step runs restarts the
cold start (regs.sv raises cal_wr_o during the write, and seq.sv goes back to SInit), and the
new calibration runs with the value written. In SInit, SAcq and SRun nothing restarts: the
counts have not begun or are over, and the value is read when next needed.

We first latched the three registers into copies when a cold start left SInit. That met the
cases, but it cost area and the flow's power estimate (see logic-latch-power.md), and a host
that sets CAL_LEN or TRIM_K at boot, which lands in the first calibration, would have needed a
RECAL as well. A restart gives it the value in the same boot, at the cost of one more cold start.

With the restart (`signoff sim build/logic/balro_logic.toml logic`, 2026-12-22 01:12 UTC,
build/signoff/balro_logic.sim.logic/spec/logic/tt, model) each case shows one restart and a lock
with the written value in force: Kvco step 773 cycles against 517 for CAL_LEN, 120 cycles more
from the Kvco step to the release for SETTLE, trim 10 for TRIM_K = 448 (13 undisturbed). The
default written back in lock leaves SRun and lock alone over 300 cycles, and a RECAL then gives
the undisturbed band, trim and step lengths.
