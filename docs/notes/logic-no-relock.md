# logic: no way out of SRun after a loss of lock (design review M2, the logic's part)

## Seen
The same scratch run on the RTL of 9745655 (2026-12-22 about 00:51 UTC, model): in
`relock_after_ring_upset` (N = 28, tt, the ring held 2% fast for 400 cycles after lock) lock fell
48 cycles into the upset and the sequencer stayed in SRun (states `4`) with lock low through the
2000 cycles watched; `relock_storm_bound` likewise never left SRun. Recovery needed a host RECAL.

## Cause
seq.sv's SRun did nothing (`SRun: ;`), and lol is sticky, so nothing acted on a loss of lock.

## Fix
seq.sv re-acquires by itself. A loss of lock in SRun with OVR clear starts a wait of 256 cycles.
If lock returns in the wait, nothing is done. Otherwise the loop goes to SAcq with its band and
trim, twice at most, and then to a cold start. After that it stays in SRun until lock has held
4096 cycles or the host starts a cold start. An attempt fails when it has not locked 512 cycles
after its release. Each attempt sets STATUS bit 7 (sticky, write 1 clears) and counts in RELOCK
(address 10, saturating at 255, a write clears it). While EN = 0 the host has opened the loop,
and no attempt is made.

The wait is there for the frequency flag. The model bench measures the flag's latency on a
cold-started loop by holding the ring 1% off, which also breaks lock within 64 cycles, and
re-acquisition disarms the monitor. The flag rises within 193 cycles of the error's start, so
256 cycles after the loss it has always been seen. `build/model/balro_model figures` on
tests/cases/params_{tt,ss,ff}.txt (model) printed the same figures for 9745655 (2026-12-22
about 00:55 UTC) and for this change (01:19 UTC), mon_ferr_cycles = 185 at each corner.

With the fix (`signoff sim build/logic/balro_logic.toml logic`, 2026-12-22 01:12 UTC,
build/signoff/balro_logic.sim.logic/spec/logic/tt, model), relock_after_ring_upset re-acquires
258 cycles after the loss through SAcq alone and locks 128 cycles after the release, with
RELOCK 1, STATUS.relock 1 and ferr_seen 1. relock_storm_bound (ring 5% fast for good) gives the
states `4 3 4 3 4 0 1 2 3 4`, RELOCK 3 and no further attempt over 3000 cycles, and a RECAL
locks once the ring is released.

## Open
The sequencer acts only on a loss of lock, and it cannot see vctrl. A scratch run of the model
(tt, N = 28, ring scale stepped to 0.85 in lock, 2026-12-22 00:55 UTC, with the relock as now)
lost lock and relocked by itself within 128 cycles in the old band, with vctrl at 0.515 V
against the window's top of 0.476 V, because the model's pump keeps its current beyond the
window. Keeping vctrl inside the window is the tracking path's task (M2), which this change
leaves room for in SRun.
