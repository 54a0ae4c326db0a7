# monfe: no operating point at two crossings

## Seen
`make crossings` with XING_BENCHES = monfe on 07c9ebd (MARGINS_OUT=build/xing, 2026-12-21
20:44..20:47 UTC):
- At ss -40 C (0.665 V) the count part ran, and the sign deck stopped at its operating point.
  Gmin and source stepping failed with 'singular matrix: check node xpfd.xffu.a57', then
  'Timestep too small; initial timepoint: trouble with node ref'.
- At ff 125 C, 0.665 V the count deck stopped at its first time step, 'trouble with node
  xvco.vbn' (ring_bias's follower).
- With rfac and cfac at the ends opposite to the process both decks ran, with count and sign
  errors 0.

## Cause
- Count deck at ff 125 C, 0.665 V. The operating point did converge (dynamic gmin stepping), but to
  a false solution far outside the rails, with vbn at -19.3 V, vbp at -49.4 V and the ring stages'
  source nodes at -337 V. The transient then had no consistent start. The ring nodes are held by
  .ic, and the gmin path finds this solution of ring_bias only at this crossing.
- Sign deck at ss -40 C. The PFD's kit flops and the logic's el synchroniser have nodes that are
  almost undriven at -40 C, where the lvt devices leak very little, so the matrix was singular.
  The count deck already had 1 GOhm node shunts for the same reason and converged.

## Fix
- The count deck gives vbn and vbp a first guess at their level for vctrl = 0.68 vdd (.nodeset,
  the osc bench's guess). By hand at ff 125 C, 0.665 V the operating point then gave vbn 0.598 V
  and vbp 0.249 V.
- The sign deck has `.options rshunt=1e9`. Every node in it is driven by a gate or a keeper, so the
  0.7 nA at most is nothing against their currents. By hand at ss -40 C the skew deck then ran
  through in 20 s.

## Runs (schematic, bench/monfe of 39092df)
`MARGINS_OUT=build/xing MARGINS_CONFIG=build/xing/balro_xing.toml XING_ONLY="ss_cold ff_hot" bash
bench/crossings monfe`, 2026-12-22 00:52..01:02 UTC, folders build/xing/crossings/monfe-ss_cold and
monfe-ff_hot, on a machine loaded by five other runs:

| crossing | count_errors | sign_errors | pck rate | nearest sample to a Gray edge | fb path skew | cpu_s |
|---|---|---|---|---|---|---|
| ss -40 C, 0.665 V | 0 | 0 | 2.064 GHz | 8.5 ps | -5.76 ps | 273 |
| ff 125 C, 0.665 V | 0 | 0 | 3.001 GHz | 127.5 ps | -4.20 ps | 316 |
| ss 125 C, rfac 0.85, cfac 0.90 | 0 | 0 | 2.038 GHz | 18.75 ps | -5.91 ps | 261 |
| ff -40 C, rfac 1.15, cfac 1.10 | 0 | 0 | 3.570 GHz | 9.03 ps | -3.84 ps | 361 |

The last two lines are from the same command with XING_ONLY="ss_fastrc ff_slowrc", 02:46..02:56
UTC, on the same bench.

The change moves nothing at the corners. `signoff sim build/xing/balro_xing.toml monfe --corner C
-j 1 --out build/xing/monfe-C` (2026-12-22 01:16..01:34 UTC) and, for tt, the bench of 9745655
through a configuration copy (build/xing/monfe-old-tt, 01:34..01:38 UTC):

| corner | count_errors | sign_errors | nearest sample | fb path skew | sign offset error | cpu_s |
|---|---|---|---|---|---|---|
| tt, bench of 9745655 | 0 | 0 | 26.34 ps | -4.706 ps | 0.0596 ps | 267 |
| tt | 0 | 0 | 26.34 ps | -4.706 ps | 0.0591 ps | 255 |
| ss | 0 | 0 | 13.91 ps | -6.527 ps | 0.0914 ps | 232 |
| ff | 0 | 0 | 34.81 ps | -3.535 ps | 0.0417 ps | 317 |

CPU seconds on this loaded machine run four to five times those of the quiet CI run (55, 50 and
67 s), and the old and new benches cost the same at tt.
