# Tuning bench: 144 points outrun signoff's 30-minute limit on a loaded machine

## Seen
The tuning curves of the datasheet were redrawn from new runs of the tuning bench, because the
runs behind the old plots (T-tt, T-ss, T-ff of 2026-12-21) are no longer on this machine.
All runs below are schematic, on 06fedc6 unless named (the benches read the same files on each), with one ngspice thread beside six to seven other
simulations (load average 5.5 to 6.5 on 8 cores). CPU seconds are ngspice's, read with ps near
the end of each run:

| run | points done | wall |
|---|---|---|
| `signoff sim signoff/balro.toml tuning --corner tt --out build/runs/tuning_tt`, 2026-12-22 18:34..18:59 UTC | 144 of 144 | 24.6 min, about 1,470 CPU s |
| `signoff sim signoff/balro.toml tuning --corner ss --out build/runs/tuning_ss`, 19:11..19:28 UTC | 54 of 144 | 16.4 min, stopped by hand |
| the same ss deck by hand (below), 19:28..20:00 UTC | 144 of 144 | 31.5 min, about 1,870 CPU s |
| `signoff sim signoff/balro.toml tuning --corner ff --out build/runs/tuning_ff` on a51c52a, 20:02..20:25 UTC | 144 of 144 | 22.7 min, about 1,360 CPU s |

At ss the bench made 3.3 points a minute in its first 16 minutes, which projected about 44
minutes for the 144 points, while the bench's `minutes = 30` in signoff/balro.toml stops it at 30.
We stopped it at 19:28 rather than wait for the limit. By hand the same deck took 31.5 minutes,
still over the limit, and bands run from 15 to 0, so the fastest bands would have been the ones
lost.

## Cause
Every point costs about the same, whatever the band: its stop time is five periods and its step a
250th of a period, so the deck runs some 1,250 steps a point and 144 points a corner. The run of
2026-12-21 took about 20 minutes; ngspice runs several times slower on this machine today (issue
22), and the limit was set for that day's speed.

## Fix
The deck that signoff wrote for ss (run.sp and cells.spice of the stopped run) was run by hand in
build/runs/tuning_ss_hand with signoff's start-up file (SPICE_USERINIT_DIR pointed at that run's
spice folder, `stdbuf -oL ngspice -b run.sp > run.log`, one thread). Its first points agree digit
for digit with those of the stopped run. To repeat a corner through signoff, the tuning bench's
limit must be raised (it has no row, so no gate moves), for example to 60 minutes.
