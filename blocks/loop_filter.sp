* loop_filter: second-order passive loop filter of the pump (architecture section 1).
* Rp from vctrl to vcp and Cp from vcp to vss make the zero (1.45 MHz); C2 from vctrl to vss the
* pole (37 MHz). Sized for a 7.0 MHz crossover (f-3dB 11.5 MHz) at Kvco 10.8 GHz/V, N = 28 and an
* Icp near 40 uA, which calibrated parts reach near trim 8. Cp/C2 of 24.7 keeps the peaking under
* 2 dB for loop gains of 0.735..1.33 of nominal at every rfac/cfac pair (model, linearised:
* docs/notes/model-gain-window-ff.md); the first cut's ratio of 20 left 0.835 at the ff pair.
* vcp is a port so that vctrl_force can hold the Cp node during calibration (R9).
* Ideal elements times the corner's factors (ASAP7 has no resistor or capacitor devices).
.param loop_filter_rp = 3k
.param loop_filter_cp = 36.5p
.param loop_filter_c2 = 1.48p
.subckt loop_filter vctrl vcp vss
* Rp: sets the zero with Cp and the loop gain Icp*Rp*Kvco/N
Rp  vctrl vcp {loop_filter_rp*rfac}
* Cp: integrating capacitor, zero low enough for 2 dB at the ff pair's low gain
Cp  vcp   vss {loop_filter_cp*cfac}
* C2: ripple capacitor, pole at 37 MHz (5.3 x the crossover)
C2  vctrl vss {loop_filter_c2*cfac}
.ends loop_filter
