* bias_gen: the pump's reference current and the calibration levels.
* iref_cp = k*vdd/Rb with k = 0.36: an OTA holds the ladder's vlo tap (0.36*vdd) across Rb, and a
* 1:1 pmos mirror sources the copy into the pump's nmos diode (0.37..0.40 V). Rb is the same ideal
* resistor kind as the filter's Rp, so Icp*Rp does not move with the resistor corner.
* A stiff ladder (about 5 kOhm, 140 uA) gives vlo 0.36*vdd, vmid 0.48*vdd, vhi 0.60*vdd with taps
* near 1.2 kOhm Thevenin: they drive the force switch into Cp + C2 = 38.0 pF (36.5 + 1.48 pF,
* blocks/loop_filter.sp). The tracking taps vtl 0.42*vdd and vth 0.54*vdd halve the two inner
* segments and feed only the gates of the tracking comparators (trk_cmp).
* Sized for: iref_cp 13.6 uA at tt (Icp 53 uA at trim 8), power about 0.12 mW (ladder 0.098 mW of
* it), en = 1 enables. Nothing calibrates Icp, so the devices that set it are sized by area
* (sigma(Vt) = sigvt2*sqrt(2*20n/(nfin*l))): sigma(Icp) from this block is 0.50..0.58% over tt,
* ss and ff, against 0.94..1.33% from the pump's own mirrors (DC, 20 seeds, schematic; runs in
* docs/notes/bias-icp-area.md).
* Start-up: with no current x sits at vss, the sense node sb is pulled high by Rsu and Nsu pulls
* the OTA's output g low; once x reaches about 0.2 V, Nk pulls sb low and Nsu is off.
.subckt bias_gen iref_cp vlo vtl vmid vth vhi en vdd vss
* bg_rb = 0.36*0.7 V / 14 uA; the mirror is 1:1, so iref_cp = 0.36*vdd/Rb less 2.5% (M2's lower Vsd)
.param bg_rlad=5k bg_rfoot=55 bg_rb=18k bg_rsu=470k
.param bg_lm=1.5u bg_lp=0.8u bg_ln=1u

* ---- ladder: vdd - vhi - vth - vmid - vtl - vlo - foot switch - vss (shares 0.40, 0.06 x 4, 0.36) ----
* R1 is short by the foot switch's on resistance (about 55 Ohm at tt) so vlo stays 0.36*vdd
Rl4 vdd vhi {0.40*bg_rlad*rfac}
Rl3b vhi vth {0.06*bg_rlad*rfac}
Rl3a vth vmid {0.06*bg_rlad*rfac}
Rl2b vmid vtl {0.06*bg_rlad*rfac}
Rl2a vtl vlo {0.06*bg_rlad*rfac}
Rl1 vlo nfoot {(0.36*bg_rlad - bg_rfoot)*rfac}
* foot switch: 96 fins, 40..80 Ohm over the corners (about 1% of the ladder); its tt value is taken
* out of R1, so the taps move by under 0.3% with the corner
Nfoot nfoot en vss vss nmos_lvt nfin=96 l=20n

* ---- reference branch and output mirror: M1 holds vlo across Rb, M2 copies it 1:1 ----
* 72 fins at 1.5 um (48 fins/um): Vsg 0.42 V at tt and 0.43 V at ss -40 C, which keeps g at
* 0.23 V or more for the OTA's load; gm/I 10 /V at tt, 14 /V at ff. sigma(Vt) 0.29 mV each, so
* sigma(dI/I) about 0.4% at tt and 0.6% at ff. A 1:1 mirror needs less area than 1:4 for the
* same spread, at 10 uA more supply current.
Nm1 x g vdd vdd pmos_lvt nfin=72 l={bg_lm}
Rb x vss {bg_rb*rfac}
* Vsd 0.27..0.36 V over the corners (the pump's diode at 0.37..0.40 V)
Nm2 iref_cp g vdd vdd pmos_lvt nfin=72 l={bg_lm}

* ---- OTA: pmos pair (inputs at 0.25 V), nmos mirror load, tail a quarter of M1 (3.5 uA) ----
* tail 18 fins at M1's length; Vsd 0.13 V or more (0.13 V at ss -40 C, 0.18 V at tt)
Nmt t g vdd vdd pmos_lvt nfin=18 l={bg_lm}
* pair 48 fins at 0.8 um: weak inversion, so t stays low enough for the tail; sigma(Vt) 0.48 mV
Nmpa g vlo t vdd pmos_lvt nfin=48 l={bg_lp}
Nmpb d x t vdd pmos_lvt nfin=48 l={bg_lp}
* load mirror 16 fins at 1 um: sigma(Vt) 0.75 mV at gm/I 20 /V against the pair's 23 /V, so the
* input offset is about 1.15 mV (0.46% of Icp); d at 0.27..0.33 V, g at 0.23..0.33 V. Diode on the
* x side, so g rises when x rises (negative feedback through M1).
Nmna d d vss vss nmos_lvt nfin=16 l={bg_ln}
Nmnb g d vss vss nmos_lvt nfin=16 l={bg_ln}
* No compensation capacitor: the gates of M1, M2 and the tail on g hold the dominant pole. Power-up
* reaches 1% of iref_cp in 31 ns at ss 125 C and 15 ns at tt, with under 3% overshoot.

* ---- start-up ----
* sense: Nk (gate on x) sinks several uA at x = 0.25 V against Rsu (at most 1.5 uA), so sb sits
* near vss in operation; with x at vss, Rsu holds sb high. 16 fins: with 4, sb stayed at 0.27 V
* at ss -40 C and Nsu pulled x 7 mV off vlo. Sensing x (not the OTA's branch) leaves no state with
* x high in which the start-up fights the OTA.
Nk sb x vss vss nmos_lvt nfin=16 l=20n
Rsu vdd sb {bg_rsu*rfac}
* start-up device: pulls g down while sb is high; en in series so a disabled block stays off
Nsu g sb nsu vss nmos_lvt nfin=1 l=40n
Nsuen nsu en vss vss nmos_lvt nfin=1 l=20n

* ---- disable: en = 0 pulls g to vdd (all mirrors off) ----
Npdis g en vdd vdd pmos_lvt nfin=2 l=20n

* ---- local wire loads ----
Cw_x x vss {cwl*cfac*wlf}
Cw_g g vss {cwl*cfac*wlf}
Cw_t t vss {cwl*cfac*wlf}
Cw_d d vss {cwl*cfac*wlf}
Cw_sb sb vss {cwl*cfac*wlf}
Cw_nsu nsu vss {cwl*cfac*wlf}
Cw_nfoot nfoot vss {cwl*cfac*wlf}
.ends bias_gen
