# bias_gen: OTA out of headroom at ss (iref 19% off its vdd/Rb law)

**Seen.** Local op of bias_gen with a diode load (run folder of this helper, `bop_ss.sp`: the block
at ss, 0.665 V, 125 C): x = 0.293 V against vlo = 0.243 V, a 50 mV error; iref_cp = 10.96 uA where
vdd/Rb scaling gives 8.9 uA. iref*rfac/vdd was 16.0 (tt), 19.0 (ss), 15.6 (ff) uA/V: Icp*Rp would
move 19% with the corner. Longer load devices (40, 80, 160 nm) changed nothing.

**Cause.** The reference pmos M1 (4 fins, 40 nm) needed only Vsg = 0.24 V, so the OTA's output g sat
at 0.43 V, while the pair's common source t was 0.45 V: the output-side pair device had 25 mV
across it (triode) and the OTA had almost no gain.

**Fix.** M1 and its mirrors at 200 nm with fewer fins (M1 2 fins, output 8, tail 1): Vsg about 0.42 V,
g near 0.25..0.32 V; pair at 2 fins (t near 0.43..0.55 V). The pair device now has 0.18..0.23 V.
After: x - vlo = 1.1 / 1.2 / 1.3 mV (tt / ss / ff), iref*rfac/vdd = 15.5 / 15.6 / 15.5 uA/V.
