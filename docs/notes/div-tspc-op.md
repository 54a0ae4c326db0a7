# div: TSPC prescaler had no operating point at ff, -40 C

## Seen
First prescaler45: three TSPC flip-flops (logic merged into the first stage, 12 fins of clock
gate). At tt and ss (25 C, 125 C) it divided by 4 and 5 from 8.5 to 16 GHz. At ff (0.735 V,
-40 C) every transient stopped before it started:

    doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xd1.n_m0_d"

Run (own folder, header copied from signoff's run.sp with the ff corner's values): the prescaler
alone, clk from a pulse source through two INVx2_ASAP7_75t_L, mc through 1 kOhm, `tran 1p 6n 0 1p`.
A plain `op` with clk and mc as DC sources failed the same way (trouble at the first stage's
inner node f1a); at -40 C it failed at 0.700 V and 0.735 V alike, at 25 C it passed.

## Cause
Dynamic nodes: with clk low the third stage of each TSPC flop floats, with clk high the first
stage may. At -40 C the only DC path on those nodes is leakage of femtoamperes, and gmin and
source stepping cannot find the operating point (`.options rshunt=1e9` made it converge, which
confirms floating nodes, but a global shunt would also leak into the loop filter). The same
dynamic nodes would droop at 125 C over the 200 ps half period at the 2.5 GHz bottom.

## Fix
prescaler45 is now three static master-slave flops (transmission gates, clocked-inverter
keepers that are off while their gate is open) with a local two-phase clock (input inverter
3 + 2 fins). It divides correctly by 4 and 5 up to 18 GHz at tt, ff and ss (mc from a source
through 1 kOhm). The TSPC version was not kept.

A remainder, not fixed: the whole divider (static latches in both blocks) still has no
operating point at ff, -40 C (clock high or low, itl1 up to 3000, more gmin or source steps:
all fail). `.options rshunt=1e9` or `tran ... uic` make it start; bench/div.sp uses `uic` on
every transient (nodes start at 0 V, rst is high, the divider comes up within the 3 input
cycles before the release). With uic, ff at 13.8 GHz, N = 27 gave the right period
(1956.56 ps against 1956.52). Other decks that hold the divider at ff need the same.

## Later
The 12-device jam-latch prescaler and the 108-device pulse_swallow that replaced these
(div-device-count.md) have no dynamic node; their operating point at ff, -40 C converges
with `.options itl1=500` (div-op-itl1.md), and bench/div.sp no longer uses `uic`.

## TSPC again (design review L4)
The specification names a TSPC prescaler, and the jam-latch version needed the decks' 1 GOhm
shunts anyway (div-cold-op.md). prescaler45 is TSPC again (2026-12-21), with the cause above
removed instead of the circuit: each node that a TSPC flop leaves floating carries a weak keeper
(1 fin at 100 nm): x from y = NOT x, b a pmos gated by x, a a pmos gated by b; none fights a
stage that writes its node except the x keeper (ratioed, as a jam latch). Logic merged into the
first stages (a1 = NAND(y2, x3), a2 = NOT x1, a3 = NAND(x2, mc)); 55 devices (the first cut 50).
Operating point (clock stopped high and low, rst high and low, itl1=500): converges at tt 25 C,
ff -40 C, ff 125 C, ss 125 C without shunts; at tt and ss -40 C only with rshunt=1e9, as the
old divider and a lone out_buffer (div-cold-op.md). Division by 4 and 5 through an out_buffer
copy (own scratch runs, pre.body): tt 25 C to 18 GHz, ff -40 C to 28 GHz, ff 125 C from 2.5 to
22 GHz, ss 125 C from 2.5 to 12 GHz, ss -40 C to 14 GHz (the highest tried at each); the div
bench holds it to the ring's top +10% at every corner and temperature end.
