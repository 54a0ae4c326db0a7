# logic bench: a reference phase step did not break lock

## Seen
The first relock case stepped the reference by half a period in lock (N = 28, tt, after a cold
start; `build/model/logic_bench --params tt=tests/cases/params_tt.txt --only
ref_phase_step_half_period`, 2026-12-22 about 00:50 UTC, model). Lock never fell, so there was
nothing to re-acquire and the case failed. A 2% reference frequency step for 600 cycles did not
break lock either.

## Cause
lock_detect compares prescaler counts over 32 reference cycles, and these telescope to the ring's
phase at the sampling edges. The loop (about 10 MHz wide against a 250 MHz reference) pulls a
phase or frequency step in within a few cycles, so the long cycle's extra pulses are paid back
inside the same count and every count stays within +-1. A disturbance that the loop follows is
correctly never a loss of lock.

## Fix
The relock case upsets the ring instead (held 2% fast for 400 cycles, longer than the wait, so
the loop cannot follow), which is the kind of loss that needs the sequencer. The reference steps
stayed in as `ref_steps_no_relock`, a case that lock must hold through them with no
re-acquisition.
