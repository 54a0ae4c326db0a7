# The tracking lever: a steered copy of the stage current

## Design
Lever C scales the ring stage's current instead of adding to it. ring_stage_trk keeps ring_stage's
core, bank and wire loads, cuts every starving device to 60/88 of its fins (the fixed share), and
adds one nmos and one pmos (the lever share) gated by vln and vlp from ring_bias_trk. At vtrk =
vmid the lever carries about a third of the stage current, so the two shares add up to today's
stage.

ring_bias_trk is ring_bias (follower and replica unchanged, so vbp still matches the pmos share to
the nmos one) with the lever's bias added:
- The tail is a copy of the stage's three nmos starving devices (gates vctrl, vbn and vdd, 3 of
  88 fins each). It is therefore a fixed fraction of the stage current at every vctrl, corner and
  temperature, and the lever follows vctrl as the rest of the stage does.
- A 1:3 nmos pair (64 and 192 fins, 80 nm) steers the tail between the lever's diode (Npl, 27
  fins) and a dummy diode (Npd, 81 fins). Both diodes are scaled with their pair devices, so at
  vtrk = vmid both drains sit at the same voltage and the lever gets exactly a quarter of the tail
  by the fin ratio, whatever the corner. As vtrk rises the lever side takes up to all of the tail
  (four times its neutral share); as it falls the lever goes to zero.
- Matched pmos followers (128 fins, 40 nm, 1-fin load) shift vtrk and vmid up so that the pair's
  common source x sits at 0.21 to 0.30 V. The shift and the pair's Vgs move together with the
  thresholds, so the tail's drain stays near the stage's own sn (0.20 to 0.25 V at mid-swing).
- Npl sets vlp. A copy of it (Npc) feeds the nmos diode Nnl, which sets vln. The stage mirrors
  Nnl by 34 and Npl by 32. The pmos ratio is the lower one so that the lever keeps the stage's
  own pull-up to pull-down ratio and the duty cycle stays put as vtrk moves.
- The four lever mirror devices (Npl, Npd, Npc, Nnl) and the stage's lever devices are slvt. The
  diodes then run at a Vgs of 0.2 to 0.3 V, near the Vds of the stage's devices at mid-swing, and
  vlp leaves the pair enough drain voltage to steer at -40 C (with lvt the upward reach at -40 C
  fell to +23% to +26%).

| ring_stage_trk port | dir | what |
|---|---|---|
| in, out | in, out | stage input and output (ring node) |
| vctrl | in | loop control voltage, gate of Nsn |
| vbn, vbp | in | from ring_bias_trk, as in ring_stage |
| vln, vlp | in | lever gates from ring_bias_trk |
| b0..b3 | in | bank bits, 1 adds the capacitor |
| vdd, vss | | supply |

| ring_bias_trk port | dir | what |
|---|---|---|
| vctrl | in | loop control voltage |
| vtrk | in | trk_amp's output; gate only (at most 9.5 pA, ff 125 C) |
| vmid | in | ladder tap, 0.48 vdd; gate only |
| vbn, vbp | out | as ring_bias |
| vln, vlp | out | lever gates for the three stages |
| vdd, vss | | supply |

The blocks are proposals. They are not in vco.sp or balro.sp. Their runs below used a copy of
signoff/balro.toml in build/lever that added the two cells and the development benches trk_lever
and trk_lever_noise; signoff/balro.toml now holds the same (no rows name them).

## Bench figures
trk_lever prints, for each lever (a, b, c) and side (src, snk, frq):

| figure | what |
|---|---|
| vmid_v | 0.48 vdd |
| LEVER_SIDE_lo_ratio, _mid_ratio, _hi_ratio | against today's stage at vtrk = vmid, vctrl at 0.28, 0.48, 0.68 vdd |
| LEVER_frq_TAG_up_pct, _dn_pct | change of frq at vtrk = vmid + 0.2 V and vmid - 0.2 V (TAG lo, mid, hi) |
| LEVER_duty_TAG_up_pct, _dn_pct | change of Isrc/Isnk there |
| LEVER_frq_vdd0_ratio, _top_ratio, _vdd_ratio, _topmax_ratio | vctrl = vdd, against today's, vtrk at vmid, vmid + 0.2 V, vmid + 0.25 V, vdd |
| LEVER_SIDE_up30_v, _dn25_v | vtrk at which the figure is 1.30 and 0.75 of its value at vmid (-1 if never), vctrl 0.48 vdd |
| LEVER_SIDE_top_pct, _bot_pct, _max_pct | change at vmid + 0.2 V, vmid - 0.2 V and vtrk = vdd |
| LEVER_SIDE_gain_per_v | d ln / d vtrk at vmid, over +-10 mV |
| b_shift_v, c_x_v | lever B's follower shift; lever C's pair source x |
| c_ibias_ua, c_vtrk_na | ring_bias_trk's current over ring_bias's; DC current into vtrk |

trk_lever_noise prints today_noise_1k_ppm, _100k_ppm, _10m_ppm (the sink's noise density over its
current, in ppm per root Hz) and today_noise_int_ppm (10 kHz..10 MHz), and the same for c.

## DC results (schematic)
Bench trk_lever (bench/trk_lever.sp), which now holds levers A, B and C against today's stage.
The ring's frequency is taken as proportional to frq = 1/(1/Isrc + 1/Isnk) from the stage's source
and sink current at mid-swing. Command `signoff sim build/lever/balro_lever.toml trk_lever
--corner C [--at temp=T] --out build/lever/trk_lever_C[_T]` for the seven pairs, 2026-12-22
06:58 to 06:59 UTC. Lever C, frq against today's stage at vtrk = vmid, and its change when vtrk
moves 0.2 V either way at vctrl = 0.48 vdd:

| pair | vmid (V) | frq at 0.28 / 0.48 / 0.68 vdd | frq at -0.2 / +0.2 V (%) | Isrc/Isnk at -0.2 / +0.2 V (%) | -25% / +30% at vtrk - vmid (V) | gain at vmid (1/V) |
|---|---|---|---|---|---|---|
| tt 25 C | 0.336 | 0.990 / 1.002 / 1.017 | -27.6 / +48.1 | -0.6 / +3.0 | -0.100 / +0.077 | 4.01 |
| tt -40 C | 0.336 | 0.996 / 1.007 / 1.022 | -28.1 / +41.6 | -1.7 / +3.7 | -0.084 / +0.077 | 4.40 |
| tt 125 C | 0.336 | 0.984 / 0.995 / 1.008 | -26.5 / +52.1 | +1.1 / +1.3 | -0.134 / +0.084 | 3.48 |
| ss 125 C | 0.319 | 0.979 / 0.989 / 1.002 | -26.1 / +53.7 | +0.7 / +0.9 | -0.140 / +0.080 | 3.57 |
| ss -40 C | 0.319 | 0.994 / 1.006 / 1.020 | -28.1 / +40.7 | -2.4 / +3.7 | -0.083 / +0.077 | 4.48 |
| ff -40 C | 0.353 | 0.998 / 1.009 / 1.023 | -28.1 / +42.8 | -0.9 / +3.8 | -0.086 / +0.078 | 4.31 |
| ff 125 C | 0.353 | 0.987 / 0.999 / 1.011 | -26.6 / +50.9 | +1.7 / +1.9 | -0.134 / +0.087 | 3.39 |

- Neutral: frq at vtrk = vmid is 0.979 to 1.023 of today's stage at the three window points and
  seven pairs, inside the +-3% asked for.
- Reach: -25% to -28% and +41% to +54% at 0.48 vdd for vtrk = vmid -+ 0.2 V; -25% is reached
  0.08 to 0.14 V below vmid and +30% 0.08 to 0.09 V above it.
- Duty: Isrc/Isnk moves by -2.4% to +3.8% over the reach at 0.48 vdd.
- The gain at vmid (d ln frq / d vtrk) is 3.4 to 4.5 per volt, steeper near vmid than over the
  reach, because the pair is in weak inversion.

The same runs at the window's ends, the ring's top (vctrl = vdd) and the cost:

| pair | frq at 0.28 vdd, -0.2 / +0.2 V (%) | at 0.68 vdd (%) | Isrc/Isnk at 0.28 vdd (%) | at 0.68 vdd (%) | top at vmid / +0.2 V / vdd | extra bias (uA) | x (V) |
|---|---|---|---|---|---|---|---|
| tt 25 C | -27.8 / +58.1 | -27.3 / +37.8 | +2.2 / +0.1 | -3.8 / +6.0 | 1.034 / 1.346 / 1.355 | 218 | 0.258 |
| tt -40 C | -28.3 / +50.3 | -28.0 / +32.7 | +0.9 / +1.5 | -4.5 / +5.8 | 1.040 / 1.309 / 1.310 | 245 | 0.276 |
| tt 125 C | -26.6 / +62.0 | -26.0 / +41.7 | +4.3 / -2.7 | -2.4 / +5.5 | 1.022 / 1.369 / 1.398 | 188 | 0.232 |
| ss 125 C | -26.2 / +63.0 | -25.7 / +43.2 | +3.7 / -2.6 | -2.8 / +5.0 | 1.018 / 1.372 / 1.396 | 129 | 0.209 |
| ss -40 C | -28.2 / +48.8 | -28.0 / +32.4 | +0.1 / +1.8 | -5.1 / +5.5 | 1.041 / 1.302 / 1.303 | 170 | 0.253 |
| ff -40 C | -28.2 / +52.0 | -27.9 / +33.4 | +1.8 / +1.3 | -3.9 / +6.2 | 1.039 / 1.320 / 1.322 | 347 | 0.299 |
| ff 125 C | -26.7 / +61.1 | -26.0 / +40.7 | +5.2 / -2.7 | -1.9 / +6.1 | 1.023 / 1.367 / 1.398 | 268 | 0.255 |

- The downward reach is the same fraction (-26% to -28%) at every vctrl. The upward reach is
  larger at the window's bottom (+49% to +63%) than at its top (+32% to +43%).
- Isrc/Isnk stays within +-5% over the reach at 0.28 vdd except ff 125 C at vmid - 0.2 V
  (+5.2%), and leaves it at 0.68 vdd at vmid + 0.2 V (+5.5% to +6.2%, every pair but ss 125 C)
  and at ss -40 C, vmid - 0.2 V (-5.1%). The fixed share keeps today's pull-up shortfall at the window top, and the
  lever share does not have it.
- The ring's top at vtrk = vmid + 0.2 V is 1.30 to 1.37 of today's top, and 1.30 to 1.40 with
  vtrk at vdd (the lever saturates by itself, at +41% to +58% at 0.48 vdd). The div bench counts
  1.1x and 1.25x of today's top.
- Extra bias current: 129 to 347 uA, on top of today's ring_bias (373 to 936 uA at 0.48 vdd),
  which is 35% to 37% more. vctrl and vbn each drive 194 fins of 40 nm gates (3 x 60 in the
  stages, 11 in the replica, 3 in the tail) instead of 275, about 30% less gate load; vctrl's
  follower is unchanged.

Levers A and B are unchanged from the integrator note and give the same figures in these runs
(lever B: band 15's bottom at ff -40 C x1.160, band 0's top at ss 125 C x0.905).

## Oscillator (schematic)
The osc bench cut to bands 0 and 15 (the same deck otherwise, with a fresh frequency estimate
for band 15), on today's vco and on a copy of vco.sp with ring_bias_trk and ring_stage_trk,
vtrk tied to vmid. Decks build/lever/osc_ref.sp, osc_trk.sp and osc_trk95.sp (not kept in the
repository), `signoff sim build/lever/balro_lever.toml osc_ref|osc_trk --corner ff|ss`,
2026-12-22 06:53 to 07:01 UTC:

| pair | vco | band 0 at 0.28 / 0.68 vdd (GHz) | band 15 at 0.28 / 0.68 vdd (GHz) | power, band 0 at 0.68 vdd (mW) |
|---|---|---|---|---|
| ff -40 C | today | 13.632 / 17.973 | 3.680 / 4.941 | 5.91 |
| ff -40 C | lever C | 14.491 / 19.326 | 3.865 / 5.292 | 6.60 |
| ff -40 C | lever C, fins x0.95 | 13.921 / 18.683 | 3.708 / 5.104 | 6.42 |
| ss 125 C | today | 6.012 / 8.199 | 1.402 / 1.939 | 2.30 |
| ss 125 C | lever C | 6.153 / 8.541 | 1.421 / 2.011 | 2.50 |
| ss 125 C | lever C, fins x0.95 | 5.905 / 8.253 | 1.363 / 1.941 | 2.43 |

The ring with lever C runs 1.4% to 7.5% above today's ring at vtrk = vmid, although the DC figure
above says 0.98 to 1.02 there. fmin at ff -40 C rises from 3.68 to 3.87 GHz (range_low's limit
is 4.0 GHz) and fmax at ss 125 C from 8.20 to 8.54 GHz, so both range rows still pass at these
two pairs. The cause is the DC proxy, which compares the stages at mid-swing only (the note
"trk_lever: the DC proxy misses the ring's speed-up" has the sweep). With every starving fin count of
ring_stage_trk at 0.95 (instance parameters in the copy of vco.sp) the ring sits at -2.8% to
+3.9% of today's. That variant was not run through trk_lever, where its frq at vmid would be
about 0.95.

## Noise (schematic, DC bench)
Bench trk_lever_noise (bench/trk_lever_noise.sp): .noise of the stage's sink current at
mid-swing, vctrl = 0.48 vdd, vtrk = vmid, relative to the current. Seven pairs, 2026-12-22 07:00
UTC, build/lever/trk_lever_noise_C[_T]:

| pair | today 1 kHz / 100 kHz / 10 MHz (ppm per root Hz) | lever C | today, 10 kHz..10 MHz (ppm) | lever C |
|---|---|---|---|---|
| tt 25 C | 0.252 / 0.0258 / 0.0063 | 0.865 / 0.097 / 0.045 | 27.9 | 157 |
| tt -40 C | 0.255 / 0.0259 / 0.0052 | 0.852 / 0.094 / 0.040 | 25.8 | 142 |
| tt 125 C | 0.251 / 0.0262 / 0.0080 | 0.868 / 0.101 / 0.052 | 31.9 | 176 |
| ss 125 C | 0.313 / 0.0328 / 0.0105 | 1.028 / 0.120 / 0.062 | 40.9 | 212 |
| ss -40 C | 0.298 / 0.0304 / 0.0067 | 0.976 / 0.108 / 0.048 | 31.4 | 170 |
| ff -40 C | 0.206 / 0.0209 / 0.0041 | 0.708 / 0.078 / 0.033 | 20.5 | 119 |
| ff 125 C | 0.190 / 0.0199 / 0.0062 | 0.690 / 0.081 / 0.043 | 24.5 | 147 |

Lever C's stage current is 3.3 to 3.6 times as noisy at 1 kHz, 5.9 to 8.1 times at 10 MHz and
5.2 to 6.0 times over 10 kHz..10 MHz. The
extra noise comes from the lever's bias chain, which reaches every stage through the mirrors'
gain of 32 and 34 and through the steep steering. Hand runs at tt 25 C (build/lever/hand, 07:00
UTC) placed it: with 100 pF on vln and vlp the 10 MHz figure fell to today's (0.0065) while 1 kHz
and 100 kHz stayed; a tail four times larger (pair, tail and diodes x4) cut the integrated noise
only from 157 to 120 ppm; 10 nF on vtk and vmk cut it to 121 ppm. Every device of the chain
contributes, and none alone sets it. This is the larger unknown of review T-11, now measured as
a current noise; it was not carried into phase noise.

## Not run
- Mismatch. bench/mismatch.awk draws delvtrand only for nmos_lvt and pmos_lvt, and refuses the
  slvt devices of lever C, so the duty and pfdcp benches cannot take these blocks as they stand.
  By Pelgrom's law with sigvt2 (a calculation, not a run) the followers and the pair give about
  2.4 mV of input offset (0.8% to 1.1% of frq at vtrk = vmid), the 3-fin tail copies about 7.5%
  of the tail (2.4% of frq) and the lever diodes about 1.2% of frq: about 2.9% of frq (one sigma)
  at reset, common to all three stages, which the calibration sees as a shift of every band.
- The lever in the loop, with trk_amp, and the path's time constant. With the integrator's rate
  (1.46 to 1.53 per ms per volt) and Kvco/f of band 0 at ss 125 C (1.34 per volt), the gain of
  3.57 per volt at ss 125 C gives about 0.25 ms, under the 0.3 to 1 ms that the review asks for;
  Cs at 6 fF in trk_amp would give about 0.34 ms (calculated).
- The osc bench at the other five pairs and the other 14 bands, and the tuning bench.

## What failed on the way
Each candidate was tried in hand decks (build/lever/hand, ngspice -b with signoff's start-up
file, seven pairs each, 2026-12-22 06:29 to 06:49 UTC), schematic, DC. The deck printed the same
figures as trk_lever.
1. A pair stacked on a tail of the stage's starving-device copies, lever side into an lvt pmos
   diode (06:29 to 06:31): the tail needs x near 0.2 V to track the stage, the diode takes
   0.41 to 0.49 V, and the pair is left in triode. Upward reach +2% to +8%.
2. The vmid side subtracted from a reference copy in the nmos diode (06:32 to 06:38): headroom
   was fine, but the lever was a difference of two currents, and the neutral spread over 5% to 7%
   at 0.48 vdd (1.027 to 1.091 at best, hot high) because the tail, the reference copy and the
   split each drifted by 2% to 4%.
3. References mirrored from vbp, or from a replica with its own pmos diode and a core copy
   (06:34 to 06:44): the reference's Vds follows the pmos diode's Vsg, which moves 0.1 V from
   -40 C to 125 C and falls as vctrl rises. The lever then drifted 8% to 21% against the stage
   current over temperature and 10% over the window.
4. A 1:1 split (06:39 to 06:41): +30% at -40 C needs a neutral lever share of 0.41, and the
   neutral's spread grows with the share (0.986 to 1.062 over the three window points at best).
5. A strong follower (shift 0.27 V at -40 C, 06:46): vtk clips at vdd, and the pair sees only
   0.09 V at vmid + 0.2 V. Upward reach +17% to +20% at -40 C.
6. All-lvt lever (06:49): neutral 0.963 to 1.013, upward reach at -40 C +23% to +26%.

The tail as a direct copy of the stage's starving devices with its drain at x (06:45) removed the
drift of 2 and 3: neutral within +-0.7% at each window point. The 1:3 split then gave the
upward reach with a neutral share of 0.32.

## Open
- The ring's frequency at vtrk = vmid (the osc bench, +1.4% to +7.5%) against the DC proxy that
  the targets were set in. The 0.95 variant fits the ring better at the two pairs run; the
  targets, and the proxy, need the lead's decision before the sizes are fixed.
- Noise: the bias chain makes the stage current 3.4 to 8 times as noisy. Filtering vln and vlp
  takes the part above the filter's pole, but the lever then stops following vctrl above it and
  the ring's small-signal Kvco drops towards its fixed share (0.68) at the loop's frequencies.
- The ring's top: +30% of reach puts the top at 1.30 to 1.40 of today's, over the 1.1x and 1.25x
  that the div bench counts. The divider's margin and the lever's reach have to be settled
  together.
- The duty cycle over the reach at 0.68 vdd (up to +6.2%) and at ss -40 C (-5.1%).
- slvt devices in bench/mismatch.awk, and mismatch runs.
- Wiring into vco.sp (vtrk, vmid through the vco's ports), the [library] cells and the range,
  div, duty and loop benches.
