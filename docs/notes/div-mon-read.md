# div: the monitor counter read one count behind at ff 125 C

## Seen
`signoff sim build/div/balro.toml div --corner ff` (2026-12-21 05:11..05:22 UTC), sweep at
1.1 times the ring's top at ff 125 C (18.2 GHz in, pck 4.55 GHz): the divider counted every
period right, but mon_counter's Gray reading after the last fb edge was 11111 (count 21)
against 11101 (count 22), so div_mon_errors was 1. At 1.25 times the top (20.7 GHz) and at every
other corner and temperature the same reading was right. Moving the read to 0.85 of a pck period
after the edge (rerun 05:22..05:33 UTC) still read 21, so the counter was behind, not late.

## Cause
The bench expected 22 because it assumed that pulse_swallow and mon_counter take the same pck edge
as their first after div_rst falls. They leave reset a few picoseconds apart. pulse_swallow loads
P on a pck edge that comes shortly after the release, while mon_counter's stage clock is
ck = clk | rst, so that edge reaches it as a runt of some 10 ps or not at all.

We swept the release over one pck period in a small deck (divider and mon_counter as in
bench/div.sp, clock at 18.2 GHz, N = 16, schematic, ff 125 C, 0.735 V; build/xing/monread,
phase.sp and phasefine.sp, 2026-12-22 01:03..01:07 UTC). The count at the first fb edge was 1 for
every release except the three where pck rose 14, 17 and 20 ps after div_rst began its 20 ps
fall. There pulse_swallow took the edge (fb 59 to 67 ps later) and mon_counter read 0. At 23 ps both
took it, and mon_counter's ck fell for only 11 ps. In the div bench's own deck at 18.208 GHz
(build/xing/div-ff125, div_sweep_2.sp rerun by hand with two measures added) pck rose 22.5 ps
after the release began, at the edge of the window, and mon_counter read 0 at the first fb edge.

The offset is harmless in the IP. The monitor differences two synchronised Gray readings, so a
count that starts one edge early or late reads the same frequency. The monfe bench already checks
the counter against pck's edges with a free offset.

## Fix (bench)
bench/div.sp reads mon_counter 3.4 input cycles after the pck edge that made e1 and again after
the one that made e5, and checks that its count moved by the 21 pck edges between (P = 4, 4, 6,
7). The log gives both counts (div_case ... mon_count_e1, mon_count_e5, moved). No change was
made to blocks/mon_counter.sp.

Run: `signoff sim build/xing/balro_xing.toml div --corner ff --at temp=125 -j 1 --out
build/xing/div-ff125` (2026-12-22 01:11..01:15 UTC, schematic, a loaded machine). At 18.208 GHz
the counts were 0 and 21 (moved 21), at 2.5 GHz 1 and 22. div_mon_errors 0, div_count_errors 0,
div_margin_pct 25, cpu_s 214. The bench of 9745655 at the same point, through a configuration copy
(build/xing/div-old-ff125, 03:02..03:06 UTC), read Gray 11111 at 18.208 GHz as before
(div_mon_errors 1) and took 223 CPU s, so the new check costs nothing measurable.

`make crossings` with XING_BENCHES = div (MARGINS_OUT=build/xing, 2026-12-22 01:56..02:16 UTC)
ran the same bench at the four crossings, 18 sweep points in all. The count moved by 21 at every
point and div_mon_errors was 0. At ff -40 C with rfac 1.15 and cfac 1.10 one point read 21 at e5,
the same one-edge offset at the release, which the old check would have counted as an error.
