# bias_gen: slow start-up at ss with a 0.5 pF compensation capacitor

**Seen.** Local transient of bias_gen alone (this helper's run folder, `stab_ss.sp`: en steps up at
5 ns, vdd steps +20 mV at 100 ns, diode load; ss, 0.665 V, 125 C) with Cc = 0.5 pF: iref_cp was
7.3 uA at 40 ns and 8.65 uA at 100 ns against 8.93 uA settled, an exponential tail of about 37 ns.

**Cause.** Cc sets the OTA loop's bandwidth; at ss (weak devices, 125 C) the loop settles in about
Cc / (gm_ota * gain of M1) ~ 37 ns. The margin was larger than needed: at every corner the response
had no overshoot and no ringing.

**Fix.** Cc = 0.1 pF. Same run: ss within 1% of its final value by 30 ns; tt by 14 ns; ff shows a
1.8% start-up overshoot (13.53 against 13.29 uA, gone by 12 ns) and the +20 mV vdd step settles
without ringing at all three corners.
