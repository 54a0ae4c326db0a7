# The tracking lever: a steered copy of the stage current

## Design
Lever C scales the ring stage's current instead of adding to it. ring_stage_trk keeps ring_stage's
core, bank and wire loads and cuts its starving devices (the fixed share) to 50/88 of the tuned
devices' fins and 58/88 of the floors'. Two mirror devices, gated by vln and vlp from
ring_bias_trk (the lever share), make up the rest of the stage current at vtrk = vmid. Every
device is lvt.

ring_bias_trk is ring_bias (follower and replica unchanged, so vbp still matches the pmos share to
the nmos one) with the lever's bias added:
- The tail is a copy of the stage's three nmos starving devices (gates vctrl, vbn and vdd, 3 of
  88 fins each). It is a fixed fraction of the stage current at every vctrl, corner and
  temperature as long as its drain x sits at the stage's own sn.
- A 1:2 nmos pair (64 and 128 fins, 80 nm) steers the tail between the lever's diode (Npl, 27
  fins) and a dummy diode (Npd, 54 fins). Both diodes are scaled with their pair devices, so at
  vtrk = vmid both drains sit at the same voltage and the lever gets a third of the tail by the
  fin ratio, whatever the corner. As vtrk rises the lever side takes up to all of the tail, and
  as it falls the lever goes to zero.
- Matched pmos followers (128 fins, 40 nm) shift vtrk and vmid up. Each is loaded by a 32-fin
  pmos diode (Ncm) or its mirror (Nct), so follower and load split vdd - vmid and the shift is
  close to half of it at every temperature. x then sits within 0.04 V of sn at the seven pairs.
- Npl sets the lever's pmos gate. A copy of it (Npc) feeds the nmos diode Nnl. The stage mirrors
  Nnl by 30.2 and Npl by 28.2, the pmos ratio being the lower one so that the lever keeps the
  stage's own pull-up to pull-down ratio.
- Both diode voltages reach the stages through 1 MOhm into 100 pF (times rfac and cfac), so vln
  and vlp carry the chain's noise only below 1.26 kHz (ss), 1.59 kHz (tt) or 2.08 kHz (ff).

| ring_stage_trk port | dir | what |
|---|---|---|
| in, out | in, out | stage input and output (ring node) |
| vctrl | in | loop control voltage, gate of Nsn |
| vbn, vbp | in | from ring_bias_trk, as in ring_stage |
| vln, vlp | in | lever gates from ring_bias_trk (filtered) |
| b0..b3 | in | bank bits, 1 adds the capacitor |
| vdd, vss | | supply |

| ring_bias_trk port | dir | what |
|---|---|---|
| vctrl | in | loop control voltage |
| vtrk | in | trk_amp's output, gate only (at most 12 pA, ff 125 C) |
| vmid | in | ladder tap, 0.48 vdd, gates only |
| vbn, vbp | out | as ring_bias |
| vln, vlp | out | lever gates for the three stages, each behind 1 MOhm and 100 pF |
| vdd, vss | | supply |

The blocks are proposals. They are not in vco.sp or balro.sp.

The sizes were set on the ring, not on the DC proxy (the note "trk_lever: the DC proxy misses the
ring's speed-up"). The fixed share's fins put bands 0 and 15 at both window ends within +-3% of
today's ring at ff -40 C and ss 125 C. The floors keep a larger part of their fins than the tuned
devices because, with all five at the same part, the ring's ratio to today's rose by 2% from the
window bottom to its top.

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
| b_shift_v, c_x_v, c_sn_v, c_vlp_v | lever B's follower shift, lever C's pair source x, today's sn at mid-swing, vlp |
| c_ibias_ua, c_vtrk_na | ring_bias_trk's current over ring_bias's, DC current into vtrk |

trk_lever_noise prints today_noise_1k_ppm, _100k_ppm, _10m_ppm (the sink's noise density over its
current, in ppm per root Hz) and today_noise_int_ppm (10 kHz..10 MHz), the same for c, and
c_noise_int_ratio (c over today). It also prints today_gain_per_v and c_gain_per_v (the sink
current's relative gain from vctrl at 10 Hz) and c_kvco_7m_ratio and c_kvco_7m_deg (the gain at
7 MHz over the gain at 10 Hz, and its phase, lever C against today's stage).

## Oscillator (schematic)
Every run here is a cut of bench/osc.sp to bands 0 and 15, the same deck otherwise, on today's
vco and on a copy of vco.sp with ring_bias_trk and ring_stage_trk, with vtrk from a source at
vmid + dtrk. The cuts run at both window ends (osc_ref, osc_trk, osc_trk_dn and osc_trk_up for
dtrk = 0, -0.2 and +0.2 V), at vctrl = 0.48 vdd only (osc48_ref, _mid, _dn, _up) and at vctrl = vdd
(osctop_ref, _mid, _up). The decks and the configuration that names them
(build/lever2/balro_lever2.toml, a copy of signoff/balro.toml with these benches added) are not
kept in the repository. Command `signoff sim build/lever2/balro_lever2.toml BENCH --corner ff|ss
--out build/lever2/...`, 2026-12-22, today's vco at 07:07 to 07:11 and 07:35 to 07:47 UTC, lever
C at its final sizes at 07:38 to 07:49 UTC.

| pair | vco | band 0 at 0.28 / 0.68 vdd (GHz) | band 15 at 0.28 / 0.68 vdd (GHz) | against today's |
|---|---|---|---|---|
| ff -40 C | today | 13.632 / 17.973 | 3.680 / 4.941 | |
| ff -40 C | lever C | 13.825 / 18.194 | 3.682 / 4.957 | +1.4% / +1.2%, +0.0% / +0.3% |
| ss 125 C | today | 6.012 / 8.199 | 1.402 / 1.939 | |
| ss 125 C | lever C | 6.005 / 8.222 | 1.387 / 1.932 | -0.1% / +0.3%, -1.1% / -0.4% |

With vtrk at vmid - 0.2 V and vmid + 0.2 V, against lever C at vmid:

| pair | band 0 at 0.28 vdd (%) | at 0.68 vdd (%) | band 15 at 0.28 vdd (%) | at 0.68 vdd (%) |
|---|---|---|---|---|
| ff -40 C | -29.9 / +41.3 | -28.8 / +26.6 | -30.9 / +45.3 | -30.3 / +29.3 |
| ss 125 C | -28.9 / +39.3 | -27.9 / +24.4 | -29.6 / +41.9 | -29.0 / +26.3 |

At vctrl = 0.48 vdd:

| pair | band | today (GHz) | lever C at vmid (GHz) | at vmid - 0.2 V | at vmid + 0.2 V |
|---|---|---|---|---|---|
| ff -40 C | 0 | 15.789 | 15.954 (+1.0%) | 11.258 (-29.4%) | 21.384 (+34.0%) |
| ff -40 C | 15 | 4.303 | 4.298 (-0.1%) | 2.978 (-30.7%) | 5.912 (+37.6%) |
| ss 125 C | 0 | 7.128 | 7.117 (-0.2%) | 5.074 (-28.7%) | 9.360 (+31.5%) |
| ss 125 C | 15 | 1.674 | 1.658 (-1.0%) | 1.167 (-29.6%) | 2.219 (+33.8%) |

- Neutral: at vtrk = vmid the ring is within -1.1% to +1.4% of today's at both pairs, both bands
  and both window ends, and within -1.0% to +1.1% at 0.48 vdd.
- Reach in the ring at 0.48 vdd: -28.7% to -30.7% and +31.5% to +37.6% for vtrk = vmid -+ 0.2 V.
  The ring's up reach is about 0.8 of the DC proxy's (+40.0% and +43.9% at these pairs). Its
  least, +31.5% in band 0 at ss 125 C, is the margin of the +30% target.
- The upward reach shrinks towards the window's top (+24.4% to +29.3% at 0.68 vdd), as in the
  DC proxy. The downward reach is -27.9% to -30.9% everywhere.
- Ring node n1 is high for 49.3% to 50.9% of a period in every run, with the lever at vmid and
  at vmid -+ 0.2 V (today's 49.4% to 50.7%).

The ring's top, the same cut at vctrl = vdd (build/lever2/osctop_ref.sp, osctop_mid.sp,
osctop_up.sp, 07:45 to 07:47 UTC):

| pair | band | today (GHz) | lever C at vmid (GHz) | at vmid + 0.2 V (GHz) |
|---|---|---|---|---|
| ff -40 C | 0 | 19.329 | 19.676 (1.018) | 23.997 (1.241) |
| ff -40 C | 15 | 5.337 | 5.394 (1.011) | 6.709 (1.257) |
| ss 125 C | 0 | 8.998 | 9.095 (1.011) | 10.865 (1.207) |
| ss 125 C | 15 | 2.138 | 2.151 (1.006) | 2.602 (1.217) |

## DC results (schematic)
Bench trk_lever (bench/trk_lever.sp), `signoff sim build/lever2/balro_lever2.toml trk_lever
--corner C --at temp=T --out build/lever2/trk_lever_C_T` for the seven pairs, 2026-12-22 07:41 to
07:43 UTC. Lever C, frq against today's stage at vtrk = vmid, and its change when vtrk moves 0.2 V
either way at vctrl = 0.48 vdd:

| pair | vmid (V) | frq at 0.28 / 0.48 / 0.68 vdd | frq at -0.2 / +0.2 V (%) | Isrc/Isnk at -0.2 / +0.2 V (%) | -25% / +30% at vtrk - vmid (V) | gain at vmid (1/V) |
|---|---|---|---|---|---|---|
| tt 25 C | 0.336 | 0.952 / 0.950 / 0.956 | -29.7 / +41.7 | -0.8 / +3.1 | -0.084 / +0.083 | 4.13 |
| tt -40 C | 0.336 | 0.946 / 0.943 / 0.948 | -29.2 / +44.8 | -1.6 / +4.4 | -0.075 / +0.070 | 4.69 |
| tt 125 C | 0.336 | 0.963 / 0.962 / 0.968 | -30.2 / +38.3 | +1.0 / +1.5 | -0.099 / +0.104 | 3.48 |
| ss 125 C | 0.319 | 0.956 / 0.955 / 0.960 | -29.7 / +40.0 | +0.4 / +1.6 | -0.099 / +0.096 | 3.61 |
| ss -40 C | 0.319 | 0.937 / 0.933 / 0.938 | -28.5 / +46.5 | -2.3 / +4.9 | -0.075 / +0.065 | 4.87 |
| ff -40 C | 0.353 | 0.952 / 0.950 / 0.956 | -29.6 / +43.9 | -0.8 / +4.0 | -0.075 / +0.073 | 4.54 |
| ff 125 C | 0.353 | 0.967 / 0.967 / 0.973 | -30.3 / +37.4 | +1.7 / +1.5 | -0.101 / +0.110 | 3.36 |

- The DC proxy reads 0.93 to 0.97 at vtrk = vmid, where the ring is within +-1.4% of today's: the
  lever devices hold their current late in each edge, which the proxy at mid-swing does not see.
  Across the window it moves by at most 0.6% at one pair.
- Reach at 0.48 vdd: -28.5% to -30.3% and +37.4% to +46.5%. -25% is reached 0.075 to 0.101 V
  below vmid and +30% 0.065 to 0.110 V above it.
- Duty: Isrc/Isnk moves by -2.3% to +4.9% over the reach at 0.48 vdd.

The same runs at the window's ends, the ring's top (vctrl = vdd) and the cost:

| pair | frq at 0.28 vdd, -0.2 / +0.2 V (%) | at 0.68 vdd (%) | Isrc/Isnk at 0.28 vdd (%) | at 0.68 vdd (%) | top at vmid / +0.2 V / vdd | extra bias (uA) | x / sn (V) |
|---|---|---|---|---|---|---|---|
| tt 25 C | -29.6 / +48.7 | -29.5 / +33.7 | +2.0 / +0.6 | -4.0 / +5.7 | 0.966 / 1.234 / 1.240 | 186 | 0.205 / 0.222 |
| tt -40 C | -29.3 / +51.4 | -29.2 / +36.8 | +0.8 / +1.9 | -4.4 / +6.8 | 0.958 / 1.249 / 1.253 | 196 | 0.191 / 0.217 |
| tt 125 C | -29.9 / +45.6 | -29.8 / +30.6 | +4.3 / -1.4 | -2.8 / +4.5 | 0.979 / 1.222 / 1.234 | 202 | 0.226 / 0.229 |
| ss 125 C | -29.4 / +46.9 | -29.4 / +32.2 | +3.4 / -1.0 | -3.3 / +4.5 | 0.972 / 1.223 / 1.233 | 137 | 0.202 / 0.217 |
| ss -40 C | -28.7 / +52.6 | -28.5 / +38.8 | -0.1 / +2.6 | -4.9 / +7.2 | 0.948 / 1.250 / 1.253 | 133 | 0.165 / 0.201 |
| ff -40 C | -29.6 / +50.6 | -29.5 / +35.7 | +1.8 / +1.4 | -3.7 / +6.6 | 0.964 / 1.253 / 1.258 | 282 | 0.217 / 0.231 |
| ff 125 C | -30.1 / +44.9 | -29.9 / +29.9 | +5.3 / -1.8 | -2.0 / +4.6 | 0.982 / 1.224 / 1.237 | 291 | 0.250 / 0.240 |

- Isrc/Isnk leaves +-5% at the window's top at vmid + 0.2 V when cold (+6.6% to +7.2%, and +5.7%
  at tt 25 C) and at its bottom at vmid - 0.2 V at ff 125 C (+5.3%). The fixed share keeps
  today's pull-up shortfall at the window top, and the lever share does not have it. A lower
  pmos ratio would lower the first and raise the second (not run).
- The ring's top at vtrk = vmid + 0.2 V is 1.22 to 1.25 of today's top by the DC proxy, and 1.23
  to 1.26 with vtrk at vdd. The ring itself gives the same (the oscillator section). The div
  bench counts 1.1x and 1.25x of today's top.
- Extra bias current: 133 to 291 uA, on top of today's ring_bias (373 to 936 uA at 0.48 vdd in
  the first round's runs). The DC current into vtrk is at most 12 pA (ff 125 C).
- The gain at vmid (d ln frq / d vtrk) is 3.4 to 4.9 per volt. With the integrator's rate (1.46
  to 1.53 per ms per volt) and Kvco/f of band 0 at ss 125 C (1.34 per volt), 3.61 per volt at
  ss 125 C gives a time constant of about 0.25 ms for the tracking path, and about 0.3 ms with
  the ring's reach, 0.8 of the proxy's (calculated). The
  filter's pole (1.26 kHz at ss) adds about 27 degrees of lag at that path's crossover, 0.64 kHz
  (calculated).

Levers A and B are unchanged and give the same figures in these runs as in the integrator note.

## Noise (schematic, DC bench)
Bench trk_lever_noise (bench/trk_lever_noise.sp): .noise of the stage's sink current at
mid-swing, vctrl = 0.48 vdd, vtrk = vmid, relative to the current, and the current's gain from
vctrl at 10 Hz and 7 MHz. `signoff sim build/lever2/balro_lever2.toml trk_lever_noise --corner C
--at temp=T --out build/lever2/trk_lever_noise_C_T`, 2026-12-22 07:41 to 07:43 UTC:

| pair | today 1 kHz / 100 kHz / 10 MHz (ppm per root Hz) | lever C | today, 10 kHz..10 MHz (ppm) | lever C | ratio | Kvco at 7 MHz over 10 Hz, against today's (phase) |
|---|---|---|---|---|---|---|
| tt 25 C | 0.252 / 0.0258 / 0.0063 | 0.721 / 0.0251 / 0.0060 | 27.9 | 27.5 | 0.99 | 0.684 (0.0 deg) |
| tt -40 C | 0.255 / 0.0259 / 0.0052 | 0.735 / 0.0258 / 0.0052 | 25.8 | 26.4 | 1.02 | 0.691 (0.0 deg) |
| tt 125 C | 0.251 / 0.0262 / 0.0080 | 0.718 / 0.0243 / 0.0072 | 31.9 | 29.6 | 0.93 | 0.672 (0.0 deg) |
| ss 125 C | 0.313 / 0.0328 / 0.0105 | 0.788 / 0.0294 / 0.0091 | 40.9 | 36.4 | 0.89 | 0.683 (0.0 deg) |
| ss -40 C | 0.298 / 0.0304 / 0.0067 | 0.797 / 0.0300 / 0.0066 | 31.4 | 31.3 | 1.00 | 0.707 (0.0 deg) |
| ff -40 C | 0.206 / 0.0209 / 0.0041 | 0.646 / 0.0217 / 0.0042 | 20.5 | 22.2 | 1.08 | 0.678 (0.0 deg) |
| ff 125 C | 0.190 / 0.0199 / 0.0062 | 0.624 / 0.0200 / 0.0057 | 24.5 | 24.5 | 1.00 | 0.663 (0.0 deg) |

- Over 10 kHz..10 MHz lever C's stage current is 0.89 to 1.08 times as noisy as today's, against
  5.2 to 6.0 times in the first round. At 1 kHz, under the filter's pole, it is still 2.5 to 3.3
  times, where the loop's gain suppresses the ring's noise.
- The filter keeps the lever from following vctrl at the loop's frequencies. The stage current's
  gain from vctrl at 7 MHz is 0.66 to 0.71 of its gain at 10 Hz (today's stage: 1.00), with no
  phase left from the pole. This is a ratio of the sink current's gain, not a ring or loop run.
- The Kvco count is fast against the filter: it forces vlo and vhi, waits 120 reference cycles
  and counts 128, about 1 us for each point (the datasheet's sequence), against the filter's
  time constant of 77 to 127 us. The count therefore sees the fixed share's gain, as the loop
  does, and the trim matches the loop to it (calculated). The pump then needs about 1/0.7 = 1.43
  times its current. With Icp = Iu (8 + trim) and a mean trim of 8 to 9 today, that is 23 to 24
  Iu, the top of the trim's range (23 Iu at trim 15).
- The gates leak through the resistors: with three stages on vln and vlp, vlp sits 1.0 mV (tt
  25 C) to 1.9 mV (ss 125 C) above the diode's node and vln under 0.1 mV below it (hand deck
  build/lever2/hand/leak.sp, 07:43 UTC). The osc runs above include it.
- The filter needs about five time constants, 0.38 ms (ff) to 0.63 ms (ss), to settle after
  power-up or after vtrk is reset.

## Not run
- Mismatch. Every device is now lvt, so bench/mismatch.awk can draw offsets for the blocks, but
  no bench with mismatch takes them until they are in vco.sp. By Pelgrom's law with sigvt2 and
  gm/I at 15 per volt for the weak-inversion devices (a calculation, not a run): the followers,
  their loads and the pair give about 4.5 mV of input offset (1.5% to 2.2% of frq at vtrk =
  vmid), the 3-fin tail copies about 6% of the tail (1.8% of frq), and the lever diodes 4% of the
  pmos share and 9% of the nmos share (1.5% of frq, 3% of Isrc/Isnk). That is about 3% of frq and
  3% of Isrc/Isnk (one sigma) at reset, common to all three stages.
- The osc bench at the other five pairs and the other 14 bands, the tuning bench, and the div
  bench with the lever.
- The lever in the loop, with trk_amp, the filter's settling and the path's time constant.
- Phase noise: the current noise above is not carried into the ring's phase noise.

## What failed on the way
The first round (slvt devices, a 1:3 pair, followers with a fixed-gate load, no filter) is in
this note's history and in the notes "trk_lever: the steering pair runs out of drain voltage"
and "trk_lever: the DC proxy misses the ring's speed-up". This round, in hand decks
(build/lever2/hand, ngspice -b with signoff's start-up file, seven pairs each, 2026-12-22 07:09
to 07:27 UTC, schematic DC) and the osc runs named:
1. All lvt, sizes unchanged (07:09): upward reach at -40 C +23.3% to +26.3%, and the chain's noise
   5.3 times today's (the notes "trk_lever: with lvt devices the followers clip when cold and
   tilt the ring" and "trk_lever: the lever's bias chain makes the stage current five times as
   noisy").
2. Followers at 256, 384 and 512 fins (07:10 to 07:18): the cold reach came back (+28.8% to
   +36.4%), but x fell to 0.17 to 0.23 V when hot, the downward reach at 125 C to -23.3% to
   -25.0%, and the ring's spread over ff -40 C and ss 125 C grew to 8.3% (osc, 07:15).
3. A narrower pair (16 and 8 fins) to lower x (07:15): the tail weakened with x and the reach fell
   everywhere. A wider pair (128, 256 fins) raised x at every temperature alike.
4. Follower loads from vbp, then from vmid (07:17 to 07:19): x's fall with temperature stayed at
   0.04 to 0.06 V.
5. A 1:3 split with the diode-loaded followers (07:26): +49% to +60% at vmid + 0.2 V, and
   Isrc/Isnk moved by up to 8.4% at the window's top.
6. The bench's DC sweep at ss -40 C, vctrl = 0.28 vdd (07:21) settled once with sp at 0.05 V and
   the stage's source current reversed, reading frq 0.43 of today's. The bench now gives sp and
   sn a first guess (.nodeset), and the operating point before the sweep was right throughout.
7. Filters on vln and vlp (07:15 to 07:16, tt 25 C): 100 kOhm into 100 pF left 1.37 times today's
   noise and 1 MOhm into 20 pF 1.69 times.

## Open
- Kvco at the loop's frequencies: with the filter, the ring's small-signal gain at 7 MHz and in
  the Kvco count is about 0.7 of its DC gain, and the trim would sit at the top of its range. The
  trim's range (or Iu) has to grow, or the filter goes and the lever's noise (five times
  today's) comes back. The design review dropped the lever instead (below).
- Start-up: after power-up or a reset of vtrk the filter needs 0.4 to 0.6 ms, and the band
  calibration starts 0.5 us after trk_rst falls. A switch across each resistor during trk_rst,
  or a calibration that waits, is needed before the blocks are wired.
- Isrc/Isnk at the window ends over the reach (up to +7.2% at 0.68 vdd when cold, +5.3% at 0.28
  vdd at ff 125 C).
- The ring's top at vmid + 0.2 V (1.21 to 1.26 of today's in the ring) against the div bench's
  1.25x. The divider's margin and the lever's reach have to be settled together.
- Area: 200 pF of filter capacitance and two 1 MOhm resistors.
- Mismatch of the lever diodes (about 3% of Isrc/Isnk, one sigma, calculated). Now that the
  filter carries the noise, larger diodes at a lower mirror ratio would cut it.
- Wiring into vco.sp (vtrk, vmid through the vco's ports), the [library] cells and the range,
  div, duty, mismatch and loop benches.

## Dropped
Lever C was dropped with trk_amp (design review P1 to P3). The filter that made its noise
acceptable also made its share follow vctrl only below about 10 Hz, so Kvco at the loop's
frequencies was 0.66..0.71 of the DC Kvco and moved with the lever's setting, the model could not
describe its 77..127 us state, and the filter could not settle inside the cold start. The blocks
and benches were removed. The replacement scales the stage's own current-setting devices by a
digital code (docs/notes/ring-fine-trim.md).
