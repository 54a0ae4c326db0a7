# pfdcp: the window bottom's zero moves with the load on upb and dnb (design review M5)

## Seen
At ss the 20 seeds' zeros at 0.28 vdd had a mean of -5.22 ps (sigma 3.21 ps) and moved to
-8.7 ps with every wire load doubled (docs/notes/wireloads-pfdcp-ss-bottom.md). The baseline run
with this branch's figures, `signoff sim build/spe/balro_spe.toml pfdcp --corner ss`
(2026-12-22 00:46 UTC, build/signoff/balro_spe.sim.pfdcp, blocks of 9745655), read:

| point | mean | sigma | abs(mean) + 3 sigma |
|---|---|---|---|
| 0.28 vdd | -5.22 | 3.21 | 14.86 |
| 0.48 vdd | -0.41 | 3.33 | 10.39 |
| 0.68 vdd | 1.32 | 3.86 | 12.90 |

We bisected on the bench's end-point deck by hand (seed 1's deck at 0.28 vdd, ss, every draw
set to zero, the zero taken from the +2 ps cycle with a slope of 38.3 uA; decks in
build/spe/hand, 2026-12-22 00:56 to 01:00 UTC, schematic). Each line doubles one group's loads:

| loads doubled | zero |
|---|---|
| none | -5.87 ps |
| all (wlf = 2) | -9.57 ps |
| the pump's own | -6.44 ps |
| the pfd's own | -5.90 ps |
| force switch, ref_buffer, bias_gen, el_sampler | -5.96 ps |
| vctrl, vcp, iref | -5.85 ps |
| up, upb, dn, dnb | -8.89 ps |
| upb and dnb alone | -14.04 ps |

With vdump held at vctrl by an ideal source the zero is -3.35 ps (upb and dnb doubled: -11.48 ps).

## Cause
The nodes are upb and dnb. Each was driven by a 1/1-fin transmission gate, and its edge took 20
to 30 ps (20-80%). It feeds the NOR that drives the nmos switch into vctrl (upi, dni), while
the NAND from up or dn turns the nmos dump switch off. At the window bottom only the nmos
halves of the transmission gates conduct, so for some picoseconds at each turn-on neither
switch of a side is on. The sink's node nn then falls from 0.174 V to 0.108 V and its current
drops, while the source's node np has room to rise (to 0.30 V) and keeps its current. Hence dn
loses charge that up keeps, and a slower edge lengthens the gap: -3.7 ps of the window bottom's
zero came from doubling these loads. A smaller part (2.5 ps) is the dump buffer's offset at
the bottom (vdump 11.7 mV above vctrl), which each switching shares with vctrl through the
switch nodes' capacitance (about 8 fF).

## Fix
Every device of the detector (flops, output stages) and of the pump's enable gating has three
times its fins, so each gate drives its load at the same fan-out with fast edges, and the
wire loads are a smaller share. The reset NAND stays small (docs/notes/pfd-overlap-upsized.md).
On the same hand deck the detector and gating at three times their fins gave -0.92 ps at wlf = 1
and -2.74 ps at wlf = 2. The servo's wider tails (docs/notes/pump-servo-tails.md) took the dump
offset at the bottom from 8.4 to 4.1 mV (pump alone, ideal iref, ss).

Runs of the mended circuit are listed in docs/notes/pfdcp-spread-area.md.
