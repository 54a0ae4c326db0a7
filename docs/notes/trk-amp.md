# trk_amp: the tracking path's integrator, and the lever it drives

## Design
trk_amp (blocks/trk_amp.sp) is a switched-capacitor integrator. In the sample phase p1 the
sampling capacitor Cs holds vctrl - vmid (left plate on vctrl, right plate on vmid). In the
transfer phase p2 its left plate goes to vmid and its right plate to the amplifier's summing
node, so the charge Cs*(vctrl - vmid) moves into Ctrk and vtrk rises by Cs/Ctrk*(vctrl - vmid).
The strays of both plates are charged from sources, never from the summing node, so the step is a
capacitor ratio. With Cs = 8 fF, Ctrk = 20 pF (both times cfac) and one transfer per 64 reference
cycles, the path has an effective transconductance of Cs*fref/64 = 31.25 nS into 20 pF, and its
rate, 1.5625 per ms per volt of vctrl - vmid, is the same at every corner. The sign is the one the loop needs: vctrl above vmid means the ring is too slow, and vtrk
rises, which speeds the ring through the lever below.

The amplifier is a pmos pair (8 fins, 200 nm) at vmid with an nmos mirror (4 fins, 200 nm). Its
sources sit on a 4-fin pmos switch to vdd, not on a current source, so the pair has the whole of
vdd - vmid and no tail to starve at ss -40 C. Its current spreads with the corner, which changes
only how fast each transfer settles (128 ns are available).

The hold state is quiet. While trk_en is low, p1 keeps Cs's right plate on vmid, so every switch
on the summing node sees only the amplifier's offset across it, and the amplifier keeps vtrk
where Ctrk's charge puts it.

Sampling takes Cs*(vctrl - vmid) from the filter's vctrl node in every transfer, which on average
is a 32 MOhm load to vmid: 4.4 nA at a window end (0.2 vdd off vmid), which the pump makes up.
That is about 0.4 ps of static phase error at Icp = 43 uA, and it counts against the 10 nA of
leakage that vctrl may carry (calculated, not run).

Reset shorts Ctrk through a T-switch (two 16+16-fin gates in series, middle node tied to vmid
when off) and ties vtrk to vmid through an 8+8-fin gate, with the amplifier switched off by
trk_rst itself. Ctrk's charge leaves through the T-switch, not through the ladder, so vmid only
charges strays. After the release vtrk moves by the amplifier's offset.

| port | dir | what |
|---|---|---|
| vctrl | in | the loop's control voltage (sampled, 8 fF a transfer) |
| vmid | in | ladder tap, 0.48 vdd |
| trk_rst | in | high: Ctrk shorted, vtrk at vmid, amplifier off |
| trk_en | in | high: integrate; the logic must drive SRun AND NOT hold, as it gates pump_en |
| trk_ck | in | ref/64, 50% duty, from the logic; transfer while high |
| vtrk | out | the integral, to the lever |
| vdd, vss | | supply |

The logic does not have trk_ck, trk_en or trk_rst yet.

## Runs of the integrator
`build/trk/run_bench.sh trk_amp` runs `signoff sim build/trk/balro_trk.toml trk_amp --corner C
[--at temp=T]` for the seven pairs one at a time, 2026-12-22 02:34 to 02:47 UTC, schematic. The
configuration is a copy of signoff/balro.toml that adds the development bench trk_lever. Run
folders are build/signoff/balro_trk.sim.trk_amp/spec/trk_amp/, and the logs are kept in
build/trk/trk_amp/. Each run took 56 to 156 s of wall time beside other runs.

| pair | rate bottom / middle / top (1/ms) | gm middle (nS) | sign | offset (mV) | vtrk range (V) | reset from 0 / vdd (ns) | release step (mV) | hold leakage (pA) | hold offset (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 1.500 / 1.510 / 1.515 | 30.2 | + | -0.66 | 0.010 .. 0.651 | 119 / 111 | +0.79 | 8.7 | 0.290 |
| tt -40 C | 1.518 / 1.525 / 1.529 | 30.5 | + | -0.50 | 0.004 .. 0.666 | 117 / 109 | +0.42 | 0.9 | 0.028 |
| tt 125 C | 1.462 / 1.473 / 1.482 | 29.5 | + | -0.95 | 0.023 .. 0.625 | 120 / 113 | +1.62 | 30.1 | 1.022 |
| ss 125 C | 1.456 / 1.475 / 1.492 | 32.4 | + | -1.61 | 0.020 .. 0.595 | 186 / 172 | +2.17 | 28.7 | 0.885 |
| ss -40 C | 1.518 / 1.527 / 1.533 | 33.6 | + | -0.62 | 0.003 .. 0.637 | 198 / 178 | +0.60 | 2.3 | 0.069 |
| ff -40 C | 1.517 / 1.522 / 1.528 | 27.4 | + | -0.46 | 0.005 .. 0.695 | 72 / 70 | +0.23 | 2.5 | 0.090 |
| ff 125 C | 1.466 / 1.472 / 1.477 | 26.5 | + | -0.53 | 0.025 .. 0.655 | 79 / 76 | +1.18 | 28.9 | 1.089 |

- The rate is 1.456 to 1.533 per ms (dvtrk/dt per volt of vctrl - vmid), 93 to 98% of the
  capacitor ratio's 1.5625 per ms, and it moves by at most 2.5% over the window at one pair. gm
  follows Cs itself and so cfac (26.5 nS at ff, 33.6 nS at ss). The time constant of the path
  depends on the rate only.
- The sign is right at the window's bottom, middle and top at every pair. The pair's common
  source sits at vdd through the switch, so the 0.32 V input common mode at ss leaves it working.
- The offset (vctrl at which vtrk stands still, less vmid) is -0.46 to -1.61 mV.
- vtrk runs from 0.003 to 0.025 V up to 0.595 to 0.695 V, which covers the 0.20 to 0.56 V that
  lever B needs below.
- Reset brings vtrk within 1 mV of vmid, with Ctrk under 1 mV, in 70 to 198 ns from vtrk at 0 V
  or at vdd with Ctrk charged to the difference, inside the 0.5 us before the first band count.
  After the release vtrk sits 0.23 to 2.17 mV above vmid (the amplifier's offset and two
  transfers at vctrl = vmid).
- Hold leakage into Ctrk's node is 0.9 to 30.1 pA, a vctrl offset of at most 1.09 mV (ff 125 C),
  far under the 2 nA that the review of the tracking proposal allows. At tt the ammeter's current alternates by about 3 nA with the
  other instances' trk_ck phase and averages 8.7 pA; the cause was not found, and the figure is
  the mean over two trk_ck periods.

Not run: mismatch seeds, the supply at 0.665 V outside the ss corner, a trk_ck edge while trk_rst
falls, and the block in the loop.

## The lever (bench/trk_lever.sp)
The deck holds today's stage and bias and two early candidates, each a copy of ring_stage and
ring_bias written in the deck, and reads the stage's source and sink current at mid-swing (as the
osc bench does) against vtrk at vctrl = 0.48 vdd. It now also holds lever C, the proposed
ring_stage_trk and ring_bias_trk (the note "The tracking lever: a steered copy of the stage
current"). The ring's frequency is taken as proportional to
1/(1/Isrc + 1/Isnk) (frq below), an estimate from DC currents, not an oscillator run.

- Lever A: one nmos (128 fins, 40 nm) gated by vtrk itself, beside Nsn and Nsb, its 1/8 copy in
  the replica. At vtrk = vmid it is near its threshold (at ss -40 C it is off), so it carries too
  little current to take 25% away: -5.8% to -16.8% at vmid - 0.2 V. It fails everywhere.
- Lever B: two nmos devices beside Nsn and Nsb. Nst (128 fins, 40 nm) is gated by vtk, vtrk
  shifted up by a pmos follower in weak inversion (128 fins at 20 nm, load 1 fin at 400 nm), so
  it carries a share of the current at reset at every corner and can take it away. Nsd (256
  fins, 40 nm) is gated by vtrk itself and adds the upward reach. The always-on floors make room:
  Nfn 88 -> 16 fins, Nfp 120 -> 16 fins. The replica gets 1/8 copies (Nst 16, Nsd 32, floors 2
  and 2 fins). The follower's shift is 0.19 to 0.20 V at -40 C and 0.04 to 0.05 V at 125 C.

`build/trk/run_bench.sh trk_lever` (the same command for bench trk_lever), schematic DC,
2026-12-22 02:07, logs in build/trk/trk_lever/. Lever B, changes against vtrk = vmid:

| pair | vmid V | frq at +0.2 V | frq at -0.2 V | +30% at vtrk V | -25% at vtrk V | source +0.2 V | sink +0.2 V |
|---|---|---|---|---|---|---|---|
| tt 25 C | 0.336 | +38.6% | -36.7% | 0.462 | 0.235 | +26.6% | +58.3% |
| tt -40 C | 0.336 | +34.6% | -35.3% | 0.486 | 0.211 | +24.8% | +50.3% |
| tt 125 C | 0.336 | +44.0% | -36.6% | 0.441 | 0.247 | +29.3% | +68.3% |
| ss 125 C | 0.319 | +54.3% | -34.4% | 0.402 | 0.233 | +35.7% | +86.2% |
| ss -40 C | 0.319 | +39.7% | -35.3% | 0.444 | 0.196 | +28.0% | +59.1% |
| ff -40 C | 0.353 | +29.9% | -34.7% | 0.553 | 0.225 | +21.9% | +42.2% |
| ff 125 C | 0.353 | +37.2% | -37.7% | 0.487 | 0.259 | +25.7% | +55.3% |

Lever B reaches +30% / -25% of frq at every pair for vtrk from 0.26 to 0.56 V, that is vmid - 0.09
to vmid + 0.20 V. At ff -40 C it needs the full +0.20 V. Between its -25% and +30% points it
moves frq by ln(1.30/0.75) over 0.17 V (ss 125 C) to 0.33 V (ff -40 C), 3.3 to 1.7 per volt,
against a ring whose own relative gain is about 1.34 per volt (Kvco/f of band 0 at ss 125 C from
the review's calculations). Ktrk/Kvco is then about 1.25 to 2.4, and the path's time constant
Ctrk*Kvco/(Ktrk*gm), with the integrator's measured rate, is about 0.28 ms (ss 125 C) to 0.53 ms (ff -40 C). This is an
estimate from DC currents and one band's Kvco.

What lever B does to the range rows and the divider, frq against today's stage with vtrk at vmid
(an estimate from DC currents, not an osc run):

| pair | window bottom (band 15) | window top (band 0) | vctrl = vdd, vtrk = vmid + 0.25 V |
|---|---|---|---|
| ff -40 C | x1.160: fmin 3.68 -> about 4.27 GHz | x1.041 | x1.181 |
| ss 125 C | x0.850 | x0.905: fmax 8.19 -> about 7.41 GHz | x1.122 |
| others | x0.94 to x1.10 | x0.94 to x1.01 | x1.13 to x1.17 |

## Still open
- Lever B as sized breaks range_low: band 15's bottom at ff -40 C rises by about 16% (3.68 to
  about 4.27 GHz, over 4.0). Nst at 96 fins with both floors at 32 fins, tried by hand on the same
  deck (build/trk/hand/lever/var2.sh, 2026-12-22 02:48, seven pairs), still gives x1.147 there
  and needs vtrk down to 0.151 V for -25% at ss -40 C. The window bottom at ff -40 C is set by
  Nsd, which is well on at vmid when the thresholds are low, so the bank (Cu) or the band
  spacing has to absorb it. Nothing was run through the osc bench.
- The pull-up gains less than the pull-down (source +22% to +36% where the sink gains +42% to
  +86%), so the duty cycle moves with vtrk. A pmos share driven from the same vtrk, or a replica
  that holds the stage's Vds, is needed before the lever goes into ring_stage.
- vtrk is not clamped. It reaches 0.60 to 0.70 V, while at vmid + 0.25 V lever B already raises
  the ring's top (vctrl = vdd) by 12 to 18%, past the 1.1x of that top that the div bench checks
  but inside its 1.25x. Since ff -40 C needs vmid + 0.20 V for +30%, a clamp between vmid + 0.20
  and vmid + 0.25 V still leaves the ring's top above 1.1x; the divider's margin and the lever's
  reach have to be settled together before the clamp is built.
- The time constant at ss 125 C (about 0.28 ms) is at the low end of the 0.3 to 1 ms the review
  asks for. Cs at 6 fF would give about 0.37 to 0.70 ms with gm at 23 nS; it was not run.
- The logic's three signals (trk_ck, trk_en gated by hold, trk_rst) are not in rtl/.
- The sampling load on vctrl (up to 4.4 nA, calculated) is not in the pfdcp bench or the model.
- Mismatch was not run. By Pelgrom's law the pair's offset is about 3.4 mV (one sigma), and it
  only moves where vctrl rests and the size of the step at the release.

## Dropped
The design review of the landings of issues 13 to 16 (findings P1 to P3) dropped this path with
lever C. The lever's share followed vctrl only through its 1 MOhm / 100 pF filter, so the ring's
gain at the loop's frequencies moved with the lever's setting (-17..+20% of the loop gain at ss,
N = 28); the filter's 77..127 us state could not be held by any static ring table of the model;
and the filter needed 0.38..0.63 ms to settle after power-up, against the 5 us cold start.
trk_amp, ring_stage_trk, ring_bias_trk and their benches were removed. The fix is a multiplicative
fine trim of the ring's current, a code stepped by the logic from two clocked comparators on
vctrl, with no bias chain, filter or other state in the ring (docs/notes/ring-fine-trim.md).
