# ring_stage: sizing history moved out of the block file

Design review P6 asked for the block files to open with the subcircuit alone. The summary and
history that headed blocks/ring_stage.sp until design review P6 are kept here. The figures
are those the old header quoted, from the runs named in the notes it cited.

## Targets the stage was sized for
- Band 0 at the window top at least 10 GHz and band 15 at the window bottom at most 2.95 GHz at
  tt 25 C (design review R1).
- Fine ratio f(0.68 vdd)/f(0.28 vdd) at least 1.22 at tt and 1.15 at every corner.
- A local gain that stays near its mean over the calibration span vlo..vhi (0.36..0.60 vdd), so
  that the trim set from the secant holds the loop gain (review L13). The tuning bench showed
  +-9% in every band at ss -40 C, against 17:1 in band 0 before.
- About 3 mW for the ring at 7 GHz.

## Starving
The ring is lightly starved. An always-on device on each side (gate at the far rail) sets the
current floor. The tuned share comes from two nmos devices, one gated by vctrl and one by vbn
(vctrl shifted up by ring_bias's follower), and from the vbp-gated pmos (vbp from ring_bias's
replica).

We use two nmos devices because a device gated by vctrl alone is cut off over the window's lower
part when cold. At ss -40 C the window bottom, 0.28 x 0.665 V = 0.19 V, is far below its
threshold, and band 0 moved only 6.44 to 6.59 GHz over 0.28..0.43 vdd and then rose at up to
15 GHz/V (ring-tuning-flat-foot.md). The vctrl-gated current grows faster than linearly, the
vbn-gated one, already well on, slower than linearly. In equal parts the sum is close to linear
over the whole window at every corner, because the follower's shift grows with the threshold.

The starving devices are at twice the minimum length (40n) for lower flicker noise. The core
inverter stays at minimum length for speed.

The pmos tuned device (vbp) has twice the nmos tuned fins (88 + 88), and the pmos floor 1.4
times the nmos floor. With 2x the pmos runs at a lower overdrive, and the pull-up's shortfall at
the window top, where the replica and the stage see different Vds, fell by 4 to 5 points against
1.4x in DC runs of a stage's source and sink current (review L5, ring-bias-floor-ratio.md). A
pmos floor at 2x over-corrects at the window bottom when hot (+22% at ff 125 C).

## Bank
Cu x 2^k (an ideal capacitor times cfac) in series with an nmos switch to vss, bk = 1 adding the
capacitor. C0 with every switch off is about 135 fF: Cfix 72 fF plus the devices and the buffer
input. Cu = 28 fF gives an effective Cu/C0 of about 0.21 and a bank ratio of about 4.1, wider
than the plan's 0.12 and 2.8, because the corner spread is -33%/+55% and not +-25%
(ring-corner-spread.md).

Cfix went from 80 to 72 fF and Cu from 26 to 28 fF with the two-nmos tuning. Its first trial on
the old bank had 10% (fmax 7.73 GHz at ss 125 C) and 9% (fmin 3.63 GHz at ff -40 C) of margin.
After the change fmax was 8.20 GHz at ss 125 C, fmin 3.68 GHz at ff -40 C, and the band overlap
at least 38.6% (ss -40 C) at the six corner and temperature pairs (osc bench with the bank's
plates started at their running level).

The switches have rs_sw fins per Cu, so Ron x C of each bit is about 3 ps (5.3 kOhm a fin at
0.7 V), while the off switches add only about 0.011 fF a fin to C0.
