# mon_counter: 'timestep too small' at the count 11 -> 12 with 2.8 ps steps

## Seen
The first count runs of bench/monfe (ring at band 0, vctrl 0.68 vdd, divider N = 27 into
mon_counter, five kit flops on the reference; `MONFE_CYCLES=2 signoff sim build/monfe/balro.toml
monfe --corner tt`, trap at 2.8 ps, 2026-12-21 04:00..04:30 UTC) all stopped with 'Timestep too
small ... timestep = 3.5e-24', at 10.361 ns (with and without KLU), 26.90 ns (gear) and 32.14 ns
(vctrl from a source instead of the loop filter), naming a different node each time (b0,
div_rst, xvco.xck.n1, vctrl, xdiv.xpre.ckb). Each stop came just after a pck edge that takes the
count from x1011 to x1100 (11 -> 12 or 27 -> 28): stage 2's clock b2 rises, its G latch opens and
b3 (high) charges the latch node through the transmission gate, while g2 is pushed to 0.71 V.
A probe deck without the ring (mon_counter clocked at 2.6 GHz by a pulse source through a 4/3-fin
inverter, div_rst released at 1 ns, outputs on 0.5 fF; tt; trap, KLU, `tran 2.8p 25n`) stops the
same way at 5.385 ns, the count 11 -> 12, with or without the five kit flops on g4..g0. At
2.0 ps or 1.4 ps it runs through 25 ns (63 counts); at 0.5 ps it shows, at that transition, g2
rising to 0.72 V before it falls, b3 sagging to 0.63 V, and the keepers' stack nodes k1, k2
kicked outside the rails (the previous runs' data: xgm.k1 at 0.82 V).

## Cause
The keepers' series nodes (k1, k2 of every latch; c1, c2 of the clocked inverters) had no
capacitance of their own: the only nodes of the block without the local wire load that the plan
gives every inner node. Cut off while their keeper is off, they are driven only through device
capacitances, and trap at 2.8 ps could not follow them at that transition (the gray bench runs
at 1 ps, which is why it never met this).

## Fix
The local wire load cwl*cfac*wlf on k1 and k2 of mon_lat and on c1, c2, k1, k2 of mon_latc
(blocks/mon_counter.sp). The probe deck then runs through 25 ns at 2.8 ps, with and without the
kit flops (16 s and 86 s). The probe deck is build/monfe/scratch/g.sp of the monfe run folder;
to repeat: take the count deck's header and cells, `Vck sck 0 pulse({vdd} 0 1.1n 18p 18p
{192p-18p} 384p)` into a 4/3-fin inverter onto pck, `Vrs div_rst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)`,
`Xmon pck g0 g1 g2 g3 g4 div_rst vdd 0 mon_counter`, 0.5 fF on each output, `tran 2.8p 25n`,
with the block file before this fix.
