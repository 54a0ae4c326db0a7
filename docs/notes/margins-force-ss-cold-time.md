# margins: the force bench does not finish at ss -40 C within signoff's 30 minutes

## Seen
`make crossings` (crossing ss_cold), that is
`signoff sim signoff/balro.toml force --corner ss --at temp=-40 -j 1 --out build/xing/crossings/force-ss_cold`,
started 2026-12-21 05:18 UTC: signoff stopped it with "ngspice had not finished after 30 minutes".
The static parts had printed (r_switch_ohm 920.6, leak_na 0.035, iref_ua 9.07, vlo_v 0.239,
vhi_v 0.399); the transient (force settle, start-up) never ended, so settle_cycles, the figure
that the row force_settle holds at 120 cycles, has no value at this crossing. At tt the same bench
took about 15 minutes (run of 2026-12-20 22:09..22:24), so it is not a short bench.

## Cause
The bench's transient runs at a fixed 1 ps maximum step (`tran 1p ... 0 1p`) over t_up + two
windows of 600 ns, about 1.2 million points, with two bias_gen copies and the filter; at ss cold the
devices are slowest and the solver takes more iterations a point. Not probed further here.

## Fix (for the force bench's owner; not made here)
Let the step follow the edges (no 1 ps cap over the flat 600 ns windows, or a cap of some tens of
ps once the switch edge has passed), or shorten the windows to what settling needs (109 cycles at
ss 125 C = 436 ns), or give the bench `minutes` above 30 in its [[bench]] entry. Then rerun
`XING_ONLY=ss_cold bash bench/crossings force`.
