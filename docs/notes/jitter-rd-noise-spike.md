# Jitter: one bias point's drain-resistance noise makes the estimate 19 ps

**Seen.** The model bench at ss on the final ring of 2026-12-21 04:39 (`signoff sim
build/jitter/balro.toml model --corner ss`, started 05:15 UTC; model bench's lock point band 0,
trim 12, vctrl 0.3066 V, f-3dB 11.9 MHz) printed `jitter_ps = 19.3456`, of which
`jitter_ring_ps = 19.299` (ring open loop -59.5 dBc/Hz at 1 MHz). The run of 04:38 on the ring
as it stood then gave 1.586 ps (ring 0.740 ps, -82.2 dBc/Hz).

**Cause.** One of the 40 bias points. At kick 22 (x = 0.730 of the cycle; stage input 0.571 V,
output 0.035 V) the .noise output is 4.7e-9 A/sqrt(Hz), 150 times that of every other point
(3e-11 or less). It is all one generator: `onoise_n.xs.nmp_rd`, the drain series resistance of
the core pmos Nmp, flat over 0.1 MHz..1 GHz. At that point Nmp is nearly off: its channel noise
(`onoise_n.xs.nmp_id`) is 2.6e-25 A/sqrt(Hz). A resistor in series with an off channel can drive
almost no noise current into the held node, and 4.7e-9 A/sqrt(Hz) would be the shot noise of
69 mA: the figure is not physical. It is a .noise artifact of the kit's BSIM-CMG model through
the OSDI loader at that bias, of the kind `signoff help spec` records for another kit (a fully-on
device with negative thermal noise). The ISF there is moderate (4.5e12 rad/C), so the point's
weight (1/40 of the cycle) was enough.

**Check.** The same files with point 22 left out (`balro_jitter estimate` on the run's
isf_table.txt and ring_raw.txt without row and file 22; no simulation): `jitter_ps = 1.527`,
ring 0.728 ps, ring_bias 0.945, Rp 0.863, pump 0.391, bias_gen 0.102, reference 0.037,
divider 0.022 ps; ring open loop -82.3 dBc/Hz at 1 MHz, as before.

**Fix (done, 2026-12-21 05:50 UTC; model/noise.{h,cpp} `reject_noise_spikes`, called by
`balro_jitter estimate`).** A spike guard on the ring's .noise runs: for each device, p_k = its
total noise power into n1 at 100 MHz at bias point k, with the points ordered by phase (cyclic).
A point with p_k > 100 x max(p_k-2, p_k-1, p_k+1, p_k+2) (20 dB above every point within two
each side) is rejected for that device, and its spectrum (total and flicker, each frequency) is
replaced by the mean power of its two neighbours, d_k^2 = (d_k-1^2 + d_k+1^2)/2 (the points are
equally spaced in phase). Other devices at that point are untouched. `jitter_noise_bounded = N`
(free figure) counts the (device, point) pairs replaced; stderr names each with its ratio.

*Why this and not a bound from the device.* The per-device bounds (4kT/R of the model card's
series resistance, or 2q|Id| from the point's .op) need each device's current and resistance at
each bias point: the ring deck writes no .op, so that bound could not be applied to the saved
files of run C without a new simulation, and BSIM-CMG's series resistance is bias dependent
(not one number on the card). The physics the guard rests on: the 40 points sample one cycle of
a smooth waveform 1/40 of the cycle (3.6 ps at 7 GHz) apart, so no device's noise can rise by
two orders of magnitude above every point within 1/20 of the cycle and fall back. A device
turning on is a step (it stays up) and is kept; a point between two nulls of a transfer is kept.

*One each side was not enough.* With the first version (k-1, k+1 only) the same files also
rejected `n.xb.ncs` and `n.xb.nfol` at point 23 (878 x): at 100 MHz ncs is 1.7e-12 (21), 1.6e-17
(22), 6.1e-13 (23), 2.1e-14 (24), 1.2e-12 (25) A/sqrt(Hz), a point between two dips of the bias
devices' transfer into n1 (the dip at 22 is at the bad point). With two each side it is kept.

*Not caught* (the note's limits): two spikes side by side, and a dip (downwards: the optimistic
side; ncs at point 22, 1e5 below its neighbours in power, is such a dip and stays).

**After the fix, same files (no simulation).** `balro_jitter estimate` on run C's saved files
as bench/jitter.sh calls it (from build/signoff/jitter.sim.model/spec/model/ss:
`build/model/balro_jitter estimate --params params.txt --n 28 --isf isf_table.txt
--ring-raw ring_raw.txt --pump-raw pn.raw --edges edges.txt --out pn_ss.txt`; model estimate):
`jitter_noise_bounded = 1` (n.xs.nmp at point 22, 5.8e5 x), `jitter_ps = 1.5265`, ring 0.726,
ring_bias 0.945, Rp 0.863, pump 0.391, bias_gen 0.102, reference 0.037, divider 0.022 ps; ring
open loop -82.27 dBc/Hz at 1 MHz: the figure without point 22 (1.527 ps) within 0.001 ps.
Tests (model/tests/test_noise.cpp, test_spike_guard; `make test`): a planted spike of 150 x in
density caught at an inner point and at both ends of the cycle, its ratio and interpolation
exact; the runs given in reverse phase order give the same point and values; a smooth set, a
step, a dip and a point between two nulls untouched; the planted spike's S_phi back within 5%.

**Repeat.** `signoff sim build/jitter/balro.toml model --corner ss` on the ring of 04:39
(blocks/ring_stage.sp with the vbn port, ring_bias.sp with the follower); in the run folder,
read `onoise_n.xs.nmp_rd` in ns_22.raw (ASCII raw, one row a frequency).
The guard on the saved files: a copy of run C's inputs is in build/jitter2/runC_files (params,
isf_table, pn.raw, edges, ns_0..39.raw, ring_raw.txt); from there the estimate command above
with `--ring-raw ring_raw.txt` prints `jitter_noise_bounded = 1` and `jitter_ps = 1.5265`.

**Full bench with the guard.** `signoff sim build/jitter2/balro.toml model --corner ss` (a copy
of the configuration named jitter2, with the model bench only; 05:49 to 06:17 UTC, blocks as
they stood at 05:49): rc 0, `jitter_noise_bounded = 1` (again n.xs.nmp at point 22),
`jitter_ps = 1.5265` (row jitter met at 5 ps, jitter_stretch met at 4 ps; model estimate);
run folder build/signoff/jitter2.sim.model/spec/model/ss.
