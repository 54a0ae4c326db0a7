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
4096 cycles or the host writes CTRL. An attempt fails when it has not locked 512 cycles after
its release. Each attempt sets STATUS bit 7 (sticky, write 1 clears) and counts in RELOCK
(address 10, saturating at 255, a write clears it).

The wait is there for the frequency flag. The model bench measures the flag's latency on a
cold-started loop by holding the ring 1% off, which also breaks lock within 64 cycles, and
re-acquisition disarms the monitor. The flag rises within 193 cycles of the error's start, so
256 cycles after the loss it has always been seen.

With the fix (same command on this change), relock_after_ring_upset re-acquires 258 cycles
after the loss through SAcq alone and locks 128 cycles after the release, with RELOCK 1,
STATUS.relock 1 and ferr_seen 1. relock_storm_bound (ring 5% fast for good) gives the states
`4 3 4 3 4 0 1 2 3 4`, RELOCK 3 and no further attempt over 3000 cycles, and a RECAL locks once
the ring is released.
