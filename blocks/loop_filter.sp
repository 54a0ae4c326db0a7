* loop_filter: second-order passive loop filter of the pump (architecture section 1).
* Rp from vctrl to vcp and Cp from vcp to vss make the zero; C2 from vctrl to vss the pole.
* Cp/C2 = 20: zero 1/(2*pi*Rp*Cp) = 1.53 MHz, pole (Cp+C2)/(2*pi*Rp*Cp*C2) = 32 MHz,
* sized for the plan's 7.0 MHz crossover (f-3dB 11.5 MHz, 60 degrees) with Icp = 43 uA at trim 8
* (since then Iu is 1.28 times larger and TRIM_K 416, so calibrated parts sit near trim 8 at the
* same loop gain; CI run of c69a30e: 10.85..13.26 MHz, peaking 1.85 dB at ff);
* the model on the tt parameter file (balro_model figures, tests/cases/params_tt.txt, 2026-12-21)
* gives at N = 28 after calibration (band 2, trim 8, Icp 41.6 uA, local Kvco 10.7 GHz/V)
* f-3dB 12.0 MHz, 59.9 degrees, 1.45 dB of peaking. First sized from the ring
* gain Kvco = 10.8 GHz/V at 7 GHz (osc bench, tt 25 C, band 3), twice the first cut's 5 GHz/V,
* so Rp is half the first cut's 6 kOhm and Cp, C2 twice theirs (loop gain
* Icp*Rp*Kvco/N 1.08 times the plan's nominal; docs/notes/loop-kvco-filter.md).
* vcp is a port so that vctrl_force can hold the Cp node during calibration (R9).
* Ideal elements times the corner's factors (ASAP7 has no resistor or capacitor devices).
.param loop_filter_rp = 3k
.param loop_filter_cp = 34.8p
.param loop_filter_c2 = 1.74p
.subckt loop_filter vctrl vcp vss
* Rp: sets the zero with Cp and the loop gain Icp*Rp*Kvco/N
Rp  vctrl vcp {loop_filter_rp*rfac}
* Cp: integrating capacitor, 20 x C2 for about 60 degrees of phase margin
Cp  vcp   vss {loop_filter_cp*cfac}
* C2: ripple capacitor, pole at 32 MHz (4.6 x the crossover)
C2  vctrl vss {loop_filter_c2*cfac}
.ends loop_filter
