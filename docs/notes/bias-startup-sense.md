# bias_gen: start-up held the OTA in a false state (iref 150 uA)

**Seen.** First `signoff sim signoff/balro.toml force --corner tt`: iref_ua = 150.4, iref_diode_v =
0.529, bias_power_mw = 0.216. Inside the block: x = 0.676 V (should be vlo = 0.254 V), g = 0.155 V,
sb = 0.700 V (start-up still on), d = 0.007 V.

**Cause.** The start-up's sense leg mirrored the OTA's diode branch (node d, the x side of the pair).
With x above vlo that branch carries no current, so the sense read "no current", sb stayed high and
the start-up device kept pulling g (the mirrors' gate) down, against the OTA, which was trying to
raise g. The state with x high was held by the start-up itself.

**Fix.** Sense x, the voltage across Rb: Nk (gate on x, 4 fins) pulls sb low as soon as x is near
0.25 V, and with x high it pulls harder. sb is high only while x is near vss (no current), which is
the one state the start-up is for. Repeat: put `Nk sb d vss vss nmos_lvt nfin=8 l=40n` back in
blocks/bias_gen.sp and run the command above.
