* ring_bias: replica bias for the ring's pmos starving devices.
* A scaled copy of one stage's starving devices: the nmos copy, gated by vctrl, sinks the tuned share,
* and a diode-connected copy of the pmos starving device turns it into vbp, so the pmos tuned share
* tracks the nmos one (rise and fall currents equal) over the control window. The always-on floors
* of both sides are copied too: when the pmos floor is weaker than the nmos floor (ss, hot) the
* diode carries the difference and vbp drops, which restores equal pull-up and pull-down currents.
* Tuned copies at 1/40 of a stage (ring_stage nct 200, pct 280 -> 5, 7 fins), so the stage's pmos
* tuned current is 40x the diode's; floor copies 5/7 fins (n:p as in the stage's 120:168, so
* the floors cancel at tt). About 0.15 mW at the window top.
.subckt ring_bias vctrl vbp vdd vss
.param rb_n=5 rb_p=7
* diode: copy of the stage's Nsp (l=40n), 1/40 of its fins
Nrp  vbp vbp   vdd vdd pmos_lvt nfin={rb_p} l=40n
* copy of the stage's pmos floor Nfp
Nrfp vbp vss   vdd vdd pmos_lvt nfin={rb_p} l=40n
* copy of the stage's tuned nmos Nsn, gated by vctrl
Nrn  vbp vctrl vss vss nmos_lvt nfin={rb_n} l=40n
* copy of the stage's nmos floor Nfn
Nrfn vbp vdd   vss vss nmos_lvt nfin={rb_n} l=40n
* vbp hold: keeps the ring's kick-back through the starving devices' Cgd off vbp
Cbp  vbp vdd {100f*cfac}
.ends ring_bias
