* pfd: three-state phase-frequency detector, two resettable flops and RESETN = NAND2(up, dn).
* Own transistor flops, not the kit cell: the whole loop at ff stopped inside the kit's
* RC-extracted DFFASRHQNx1 as the reset released (docs/notes/loop-pfd-kit-flop.md). pfd_ff keeps
* that cell's topology with D and SETN tied high, and every inner node carries the local wire load.
* Every device of the flops and the output stages has three times the kit cell's fins, because
* the delays from clock and reset to the pump's switches set the widths of up and dn, and their
* mismatch is static phase error one for one. At the kit's fins (sigma(Vt) 12 to 21 mV) the
* detector and the pump's gating set most of the zeros' spread, and the slow edges of upb and dnb
* set the window bottom's offset and its move with the wire loads
* (docs/notes/pfdcp-steering-gap.md, docs/notes/pfdcp-spread-area.md).

* ---- resettable flop, D = 1: qn falls at a rising clk; rstn = 0 sets qn high (asynchronous) ----
.subckt pfd_ff clk rstn qn vdd vss
* local clock pair
Nc1n clkb clk  vss vss nmos_lvt nfin=6 l=20n
Nc1p clkb clk  vdd vdd pmos_lvt nfin=6 l=20n
Nc2n clkn clkb vss vss nmos_lvt nfin=6 l=20n
Nc2p clkn clkb vdd vdd pmos_lvt nfin=6 l=20n
* master input stage: mh = NOT D while clk is low (D = 1: the pull-down only)
Nmin mh  clkb pd1 vss nmos_lvt nfin=9 l=20n
Nmd  pd1 vdd  vss vss nmos_lvt nfin=9 l=20n
* master feedback: ms = NOT mh (set held off), clocked keeper of mh, reset forces ms low
Nm7  a55 mh  ms  vss nmos_lvt nfin=6 l=20n
Nm46 a55 vdd vss vss nmos_lvt nfin=6 l=20n
Nm6  ms  mh  vdd vdd pmos_lvt nfin=3 l=20n
Nm9  mh  clkn a59 vss nmos_lvt nfin=3 l=20n
Nm0  a58 ms  a59 vss nmos_lvt nfin=3 l=20n
Nm2  a58 rstn vss vss nmos_lvt nfin=3 l=20n
Nm8  a19 ms  vdd vdd pmos_lvt nfin=6 l=20n
Nm11 a19 rstn vdd vdd pmos_lvt nfin=6 l=20n
Nm10 mh  clkb a19 vdd pmos_lvt nfin=6 l=20n
* master to slave transmission gate
Ns12 ms clkn sh vss nmos_lvt nfin=3 l=20n
Ns13 ms clkb sh vdd pmos_lvt nfin=3 l=20n
* slave: ss = NOT sh, reset pulls ss high; clocked keeper of sh
Ns15 a54 sh   ss  vss nmos_lvt nfin=6 l=20n
Ns27 a54 rstn vss vss nmos_lvt nfin=6 l=20n
Ns26 ss  rstn vdd vdd pmos_lvt nfin=3 l=20n
Ns19 ss  sh   vdd vdd pmos_lvt nfin=3 l=20n
Ns28 sh  clkb a57 vss nmos_lvt nfin=6 l=20n
Ns18 a56 ss   a57 vss nmos_lvt nfin=6 l=20n
Ns14 a56 vdd  vss vss nmos_lvt nfin=6 l=20n
Ns17 a37 ss   vdd vdd pmos_lvt nfin=3 l=20n
Ns29 sh  clkn a37 vdd pmos_lvt nfin=6 l=20n
* output inverter
Nqn  qn sh vss vss nmos_lvt nfin=9 l=20n
Nqp  qn sh vdd vdd pmos_lvt nfin=9 l=20n
* local wire loads: every inner node
Cw_clkb clkb vss {cwl*cfac*wlf}
Cw_clkn clkn vss {cwl*cfac*wlf}
Cw_mh  mh  vss {cwl*cfac*wlf}
Cw_ms  ms  vss {cwl*cfac*wlf}
Cw_sh  sh  vss {cwl*cfac*wlf}
Cw_ss  ss  vss {cwl*cfac*wlf}
Cw_pd1 pd1 vss {cwl*cfac*wlf}
Cw_a55 a55 vss {cwl*cfac*wlf}
Cw_a59 a59 vss {cwl*cfac*wlf}
Cw_a58 a58 vss {cwl*cfac*wlf}
Cw_a19 a19 vss {cwl*cfac*wlf}
Cw_a54 a54 vss {cwl*cfac*wlf}
Cw_a57 a57 vss {cwl*cfac*wlf}
Cw_a56 a56 vss {cwl*cfac*wlf}
Cw_a37 a37 vss {cwl*cfac*wlf}
.ends pfd_ff

.subckt pfd ref fb up upb dn dnb vdd vss
* ---- state flops ----
Xffu ref rstn qnu vdd vss pfd_ff
Xffd fb  rstn qnd vdd vss pfd_ff
* ---- outputs: up = INV(qnu), upb = TG(qnu); same for dn ----
* inverter 9/9 fins: fan-out about 3 from the flop's 9-fin output
Nupp  up  qnu vdd vdd pmos_lvt nfin=9 l=20n
Nupn  up  qnu vss vss nmos_lvt nfin=9 l=20n
* always-on transmission gate, 3/3 fins: up and upb cross near mid-swing, with no skew of one gate
Nubn  upb vdd qnu vss nmos_lvt nfin=3 l=20n
Nubp  upb vss qnu vdd pmos_lvt nfin=3 l=20n
Ndnp  dn  qnd vdd vdd pmos_lvt nfin=9 l=20n
Ndnn  dn  qnd vss vss nmos_lvt nfin=9 l=20n
Ndbn  dnb vdd qnd vss nmos_lvt nfin=3 l=20n
Ndbp  dnb vss qnd vdd pmos_lvt nfin=3 l=20n
* ---- reset: rstn = NAND2(up, dn) ----
* 3/3 fins into the two flops' 36 fins of reset inputs: its delay keeps the overlap of up and dn
* near that of the kit-fin detector (a 12/12 gate cut it from 47 to 37 ps at tt, and the
* shorter pulse moved the zero by about +2.4 ps at both window ends). Its mismatch is common to
* both flops.
Nr0pa rstn up vdd vdd pmos_lvt nfin=3 l=20n
Nr0pb rstn dn vdd vdd pmos_lvt nfin=3 l=20n
Nr0na rstn up rx  vss nmos_lvt nfin=3 l=20n
Nr0nb rx   dn vss vss nmos_lvt nfin=3 l=20n
* ---- local wire loads ----
Cw_qnu  qnu  vss {cwl*cfac*wlf}
Cw_qnd  qnd  vss {cwl*cfac*wlf}
Cw_rx   rx   vss {cwl*cfac*wlf}
Cw_rstn rstn vss {cwl*cfac*wlf}
.ends pfd
