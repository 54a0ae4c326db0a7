* trk_amp: the tracking path's integrator. A switched-capacitor integrator moves
* vtrk by Cs/Ctrk*(vctrl - vmid) in every period of trk_ck (ref/64 from the logic) while trk_en is
* high: Cs*fref/64 = 31 nS into 20 pF, a capacitor ratio and the reference, so the rate does not
* move with the corner.
* trk_en must be SRun AND NOT hold, gated in the logic as pump_en is; while it is low Ctrk holds
* vtrk. trk_rst high shorts Ctrk, ties vtrk to vmid and switches the amplifier off.
.subckt trk_amp vctrl vmid trk_rst trk_en trk_ck vtrk vdd vss
.param ta_cs=8f ta_ctrk=20p

* PHASES
* The transfer phase p2 follows trk_ck while trk_en is high and trk_rst low; the sample phase p1
* is its non-overlapping complement, so every idle state samples. Minimum gates, since they only
* drive one-fin switch gates.
Nrbp rstb trk_rst vdd vdd pmos_lvt nfin=2 l=20n
Nrbn rstb trk_rst vss vss nmos_lvt nfin=2 l=20n
Ngp1 xb trk_ck vdd vdd pmos_lvt nfin=2 l=20n
Ngp2 xb trk_en vdd vdd pmos_lvt nfin=2 l=20n
Ngp3 xb rstb   vdd vdd pmos_lvt nfin=2 l=20n
Ngn1 xb trk_ck g1  vss nmos_lvt nfin=2 l=20n
Ngn2 g1 trk_en g2  vss nmos_lvt nfin=2 l=20n
Ngn3 g2 rstb   vss vss nmos_lvt nfin=2 l=20n
Nxp  x  xb vdd vdd pmos_lvt nfin=2 l=20n
Nxn  x  xb vss vss nmos_lvt nfin=2 l=20n
* p2 = NOR(xb, p1d)
Na2p1 a2 xb  vdd vdd pmos_lvt nfin=2 l=20n
Na2p2 p2 p1d a2  vdd pmos_lvt nfin=2 l=20n
Na2n1 p2 xb  vss vss nmos_lvt nfin=2 l=20n
Na2n2 p2 p1d vss vss nmos_lvt nfin=2 l=20n
* p1 = NOR(x, p2d)
Na1p1 a1 x   vdd vdd pmos_lvt nfin=2 l=20n
Na1p2 p1 p2d a1  vdd pmos_lvt nfin=2 l=20n
Na1n1 p1 x   vss vss nmos_lvt nfin=2 l=20n
Na1n2 p1 p2d vss vss nmos_lvt nfin=2 l=20n
* non-overlap delays, two one-fin inverters at 40 nm each, and the complements for the pmos halves
Nd1p1 p1m p1  vdd vdd pmos_lvt nfin=1 l=40n
Nd1n1 p1m p1  vss vss nmos_lvt nfin=1 l=40n
Nd1p2 p1d p1m vdd vdd pmos_lvt nfin=1 l=40n
Nd1n2 p1d p1m vss vss nmos_lvt nfin=1 l=40n
Nd2p1 p2m p2  vdd vdd pmos_lvt nfin=1 l=40n
Nd2n1 p2m p2  vss vss nmos_lvt nfin=1 l=40n
Nd2p2 p2d p2m vdd vdd pmos_lvt nfin=1 l=40n
Nd2n2 p2d p2m vss vss nmos_lvt nfin=1 l=40n
Nb1p  p1b p1d vdd vdd pmos_lvt nfin=2 l=20n
Nb1n  p1b p1d vss vss nmos_lvt nfin=2 l=20n
Nb2p  p2b p2d vdd vdd pmos_lvt nfin=2 l=20n
Nb2n  p2b p2d vss vss nmos_lvt nfin=2 l=20n

* SAMPLING CAPACITOR
* Cs's left plate takes vctrl in p1 and vmid in p2, its right plate vmid in p1 and the summing
* node in p2: the charge Cs*(vctrl - vmid) goes into Ctrk, and the plates' strays do not.
* One-fin switches: tens of kOhm at mid-rail, so Cs settles in well under the 128 ns phase, and
* their charge injection stays near the charge of one millivolt on Cs.
Ns1n a  p1d vctrl vss nmos_lvt nfin=1 l=20n
Ns1p a  p1b vctrl vdd pmos_lvt nfin=1 l=20n
Ns2n a  p2d vmid  vss nmos_lvt nfin=1 l=20n
Ns2p a  p2b vmid  vdd pmos_lvt nfin=1 l=20n
Cs   a  b   {ta_cs*cfac}
Ns3n b  p1d vmid  vss nmos_lvt nfin=1 l=20n
Ns3p b  p1b vmid  vdd pmos_lvt nfin=1 l=20n
Ns4n b  p2d vsum  vss nmos_lvt nfin=1 l=20n
Ns4p b  p2b vsum  vdd pmos_lvt nfin=1 l=20n

* INTEGRATOR
Ctrk vsum vtrk {ta_ctrk*cfac}
* Amplifier: a pmos pair at vmid with an nmos mirror. The pair's source switch is gated by
* trk_rst itself, so reset switches the amplifier off and vtrk is left to the reset gates.
* Pair and mirror at 200 nm for offset, which only moves where vctrl rests.
Nsw  t    trk_rst vdd  vdd pmos_lvt nfin=4 l=20n
Np1  d1   vmid    t    vdd pmos_lvt nfin=8 l=200n
Np2  vtrk vsum    t    vdd pmos_lvt nfin=8 l=200n
Nm1  d1   d1      vss  vss nmos_lvt nfin=4 l=200n
Nm2  vtrk d1      vss  vss nmos_lvt nfin=4 l=200n

* RESET
* Ctrk is shorted through a T-switch whose middle node is tied to vmid when off, so the gate
* next to the summing node sees only the amplifier's offset and leaks almost nothing into Ctrk.
* Its two 16 + 16-fin gates in series discharge Ctrk. vmid then only charges the nodes' strays
* through the 8 + 8-fin gate to vtrk, whose resistance is not critical.
Nr1n vtrk trk_rst vmid vss nmos_lvt nfin=8 l=20n
Nr1p vtrk rstb    vmid vdd pmos_lvt nfin=8 l=20n
Nr2n vtrk trk_rst m    vss nmos_lvt nfin=16 l=20n
Nr2p vtrk rstb    m    vdd pmos_lvt nfin=16 l=20n
Nr3n m    trk_rst vsum vss nmos_lvt nfin=16 l=20n
Nr3p m    rstb    vsum vdd pmos_lvt nfin=16 l=20n
Nr4n m    rstb    vmid vss nmos_lvt nfin=2 l=20n
Nr4p m    trk_rst vmid vdd pmos_lvt nfin=2 l=20n

* local wire loads
Cw_a    a    vss {cwl*cfac*wlf}
Cw_b    b    vss {cwl*cfac*wlf}
Cw_vsum vsum vss {cwl*cfac*wlf}
Cw_m    m    vss {cwl*cfac*wlf}
Cw_t    t    vss {cwl*cfac*wlf}
Cw_d1   d1   vss {cwl*cfac*wlf}
Cw_p1d  p1d  vss {cwl*cfac*wlf}
Cw_p2d  p2d  vss {cwl*cfac*wlf}
Cw_p1b  p1b  vss {cwl*cfac*wlf}
Cw_p2b  p2b  vss {cwl*cfac*wlf}
Cw_rstb rstb vss {cwl*cfac*wlf}
.ends trk_amp
