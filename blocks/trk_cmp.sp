* trk_cmp: clocked comparator of the tracking path. out = 1 when in > ref at the decision.
.subckt trk_cmp clk in ref out vdd vss
.param trk_cmp_rf=200k trk_cmp_cf=50f

* ---- clock: a pulse of about 0.4 ns at tt from the falling edge of clk ----
* The comparator evaluates only inside this pulse and is reset at its end, so both its kick and
* its reset act on in and ref in the low half of the reference, away from the rising edge at which
* the detector and the pump drive vctrl.
Nckp ckb clk vdd vdd pmos_lvt nfin=1 l=20n $ one small gate on refb
Nckn ckb clk vss vss nmos_lvt nfin=1 l=20n
Nd1p d1 ckb vdd vdd pmos_lvt nfin=1 l=400n $ delay chain: long devices set the pulse width
Nd1n d1 ckb vss vss nmos_lvt nfin=1 l=400n
Nd2p d2 d1 vdd vdd pmos_lvt nfin=1 l=400n
Nd2n d2 d1 vss vss nmos_lvt nfin=1 l=400n
Nd3p ckd d2 vdd vdd pmos_lvt nfin=1 l=400n
Nd3n ckd d2 vss vss nmos_lvt nfin=1 l=400n
* rst = NAND(ckb, ckd): low (evaluate) from the falling edge of clk until ckd has fallen
Nrp1 rst ckb vdd vdd pmos_lvt nfin=2 l=20n
Nrp2 rst ckd vdd vdd pmos_lvt nfin=2 l=20n
Nrn1 rst ckb rm  vss nmos_lvt nfin=2 l=20n
Nrn2 rm  ckd vss vss nmos_lvt nfin=2 l=20n

* ---- input filters ----
* The pair's channel charge comes and goes within the 0.4 ns pulse. Behind 10 ns filters, in and
* ref see only about a twentieth of it, and the pair's gates see the rest in common mode.
Rfin in  gin  {trk_cmp_rf*rfac}
Cfin gin vss  {trk_cmp_cf*cfac}
Rfrf ref gref {trk_cmp_rf*rfac}
Cfrf gref vss {trk_cmp_cf*cfac}

* ---- StrongARM: pmos pair for inputs at 0.28..0.40 V ----
Ntail s rst vdd vdd pmos_lvt nfin=8 l=20n
* pair 16 fins at 120 nm: sigma(Vt) 2.2 mV each
Nin  a gin  s vdd pmos_lvt nfin=16 l=120n
Nref b gref s vdd pmos_lvt nfin=16 l=120n
* cross-coupled latch, 8 fins at 60 nm (sigma(Vt) 4.3 mV, divided by the pair's gain when
* referred to the input); in > ref starves a, so xb wins
Nlpa xa xb a vdd pmos_lvt nfin=8 l=60n
Nlpb xb xa b vdd pmos_lvt nfin=8 l=60n
Nlna xa xb vss vss nmos_lvt nfin=8 l=60n
Nlnb xb xa vss vss nmos_lvt nfin=8 l=60n
* reset to vss while rst is high
Nra  a  rst vss vss nmos_lvt nfin=1 l=20n
Nrb  b  rst vss vss nmos_lvt nfin=1 l=20n
Nrxa xa rst vss vss nmos_lvt nfin=1 l=20n
Nrxb xb rst vss vss nmos_lvt nfin=1 l=20n

* ---- NOR SR latch: set by xb, reset by xa, held while both are low ----
Nqp1 qm xa vdd vdd pmos_lvt nfin=1 l=20n
Nqp2 q  qb qm  vdd pmos_lvt nfin=1 l=20n
Nqn1 q  xa vss vss nmos_lvt nfin=1 l=20n
Nqn2 q  qb vss vss nmos_lvt nfin=1 l=20n
Nbp1 bm xb vdd vdd pmos_lvt nfin=1 l=20n
Nbp2 qb q  bm  vdd pmos_lvt nfin=1 l=20n
Nbn1 qb xb vss vss nmos_lvt nfin=1 l=20n
Nbn2 qb q  vss vss nmos_lvt nfin=1 l=20n
Nop  out qb vdd vdd pmos_lvt nfin=2 l=20n
Non  out qb vss vss nmos_lvt nfin=2 l=20n

* ---- local wire loads ----
Cw_ckb ckb vss {cwl*cfac*wlf}
Cw_d1  d1  vss {cwl*cfac*wlf}
Cw_d2  d2  vss {cwl*cfac*wlf}
Cw_ckd ckd vss {cwl*cfac*wlf}
Cw_rst rst vss {cwl*cfac*wlf}
Cw_rm  rm  vss {cwl*cfac*wlf}
Cw_s   s   vss {cwl*cfac*wlf}
Cw_gin gin vss {cwl*cfac*wlf}
Cw_grf gref vss {cwl*cfac*wlf}
Cw_a   a   vss {cwl*cfac*wlf}
Cw_b   b   vss {cwl*cfac*wlf}
Cw_xa  xa  vss {cwl*cfac*wlf}
Cw_xb  xb  vss {cwl*cfac*wlf}
Cw_q   q   vss {cwl*cfac*wlf}
Cw_qb  qb  vss {cwl*cfac*wlf}
Cw_qm  qm  vss {cwl*cfac*wlf}
Cw_bm  bm  vss {cwl*cfac*wlf}
.ends trk_cmp
