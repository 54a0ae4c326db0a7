* el_sampler: early/late sampler of the monitor. el = 1 when fb's rising edge came before ref's.
* A mutual-exclusion element (cross-coupled NAND2 pair with a Seitz metastability filter) grants
* the input whose rising edge came first; the two halves are mirror images, so the decision point
* is at zero offset by symmetry (no setup time enters: R13's kit-flop offset of ~-10 ps is gone).
* A flop captures the fb grant a fixed delay after both inputs are high (symmetric AND of ref and
* fb), when the grant has resolved; the arbiter's later re-grant at the falling edges is ignored.
* el changes once per reference cycle, from a flop output, about 60 ps after the later edge.
* Sized for 250 MHz inputs with 15-20 ps edges; decision offset <= 5 ps at every corner (target
* 0 by symmetry, mismatch-limited); power about 0.02 mW. Inputs: ref (reference buffer), fb (divider).
* Helper subcircuit carries the prefix el_ so that it does not clash in the shared netlist.

* ---- static master-slave D flop (no reset): Q takes D at the rising edge of ck ----
.subckt el_dff d q ck ckb vdd vss
Nm_tgn  d   ckb m1  vss nmos_lvt nfin=2 l=20n $ master TG, open while ck = 0
Nm_tgp  d   ck  m1  vdd pmos_lvt nfin=2 l=20n
Nm_ip   m2  m1  vdd vdd pmos_lvt nfin=2 l=20n $ master inverter
Nm_in   m2  m1  vss vss nmos_lvt nfin=2 l=20n
Nm_kp1  mk1 m2  vdd vdd pmos_lvt nfin=1 l=20n $ master keeper (1 fin, weak), on while ck = 1
Nm_kp2  m1  ckb mk1 vdd pmos_lvt nfin=1 l=20n
Nm_kn2  m1  ck  mk2 vss nmos_lvt nfin=1 l=20n
Nm_kn1  mk2 m2  vss vss nmos_lvt nfin=1 l=20n
Ns_tgn  m2  ck  s1  vss nmos_lvt nfin=2 l=20n $ slave TG, open while ck = 1
Ns_tgp  m2  ckb s1  vdd pmos_lvt nfin=2 l=20n
Ns_ip   q   s1  vdd vdd pmos_lvt nfin=2 l=20n $ slave inverter drives el (~1 fF load)
Ns_in   q   s1  vss vss nmos_lvt nfin=2 l=20n
Ns_kp1  sk1 q   vdd vdd pmos_lvt nfin=1 l=20n $ slave keeper, on while ck = 0
Ns_kp2  s1  ck  sk1 vdd pmos_lvt nfin=1 l=20n
Ns_kn2  s1  ckb sk2 vss nmos_lvt nfin=1 l=20n
Ns_kn1  sk2 q   vss vss nmos_lvt nfin=1 l=20n
Cw_m1 m1 vss {cwl*cfac*wlf}
Cw_m2 m2 vss {cwl*cfac*wlf}
Cw_s1 s1 vss {cwl*cfac*wlf}
* the keepers' stack nodes carry their local wire too (docs/notes/mon-counter-stack-nodes.md)
Cw_mk1 mk1 vss {cwl*cfac*wlf}
Cw_mk2 mk2 vss {cwl*cfac*wlf}
Cw_sk1 sk1 vss {cwl*cfac*wlf}
Cw_sk2 sk2 vss {cwl*cfac*wlf}
.ends el_dff

.subckt el_sampler ref fb el vdd vss
* arbiter NANDs: 3 fins (sigma Vt 12 mV: about 0.4 ps at 35 mV/ps input slope)
.param el_nf_mx = 3
* ---- arbiter: x = !(ref & y), y = !(fb & x); x low = ref first, y low = fb first ----
* the outside input sits next to the output in the stack, so the inner node is already discharged
Nxpa x  ref vdd vdd pmos_lvt nfin={el_nf_mx} l=20n
Nxpb x  y   vdd vdd pmos_lvt nfin={el_nf_mx} l=20n
Nxna x  ref xm  vss nmos_lvt nfin={el_nf_mx} l=20n
Nxnb xm y   vss vss nmos_lvt nfin={el_nf_mx} l=20n
Nypa y  fb  vdd vdd pmos_lvt nfin={el_nf_mx} l=20n $ mirror image of the x half
Nypb y  x   vdd vdd pmos_lvt nfin={el_nf_mx} l=20n
Nyna y  fb  ym  vss nmos_lvt nfin={el_nf_mx} l=20n
Nynb ym x   vss vss nmos_lvt nfin={el_nf_mx} l=20n
* ---- metastability filter: a grant rises only when its node is a threshold below the other ----
Ngrn gr x vss vss nmos_lvt nfin=2 l=20n
Ngrp gr x y   vdd pmos_lvt nfin=2 l=20n $ pmos source on y: off while x ~ y (metastable)
Ngfn gf y vss vss nmos_lvt nfin=2 l=20n
Ngfp gf y x   vdd pmos_lvt nfin=2 l=20n
* dummy of the flop's input TG on gr, so both grants carry the same load
Ndgn gr vss dg vss nmos_lvt nfin=2 l=20n
Ndgp gr vdd dg vdd pmos_lvt nfin=2 l=20n
* ---- capture clock: symmetric AND of ref and fb, then a delay for the arbiter to resolve ----
* two NAND2 in parallel with the stack order swapped: each input sees the same gates and Miller load
Nap1 ab ref vdd vdd pmos_lvt nfin=1 l=20n
Nap2 ab fb  vdd vdd pmos_lvt nfin=1 l=20n
Nan1 ab ref a1  vss nmos_lvt nfin=1 l=20n
Nan2 a1 fb  vss vss nmos_lvt nfin=1 l=20n
Nan3 ab fb  a2  vss nmos_lvt nfin=1 l=20n
Nan4 a2 ref vss vss nmos_lvt nfin=1 l=20n
* 5 inverters after the NAND: ck rises ~50 ps after the later edge (arbiter resolves in ~25 ps
* for a 0.1 ps imbalance); ckb one stage before ck; ck idles low (master open, following gf)
Nd1p c1 ab vdd vdd pmos_lvt nfin=1 l=20n
Nd1n c1 ab vss vss nmos_lvt nfin=1 l=20n
Nd2p c2 c1 vdd vdd pmos_lvt nfin=1 l=20n
Nd2n c2 c1 vss vss nmos_lvt nfin=1 l=20n
Nd5p c3 c2 vdd vdd pmos_lvt nfin=1 l=20n
Nd5n c3 c2 vss vss nmos_lvt nfin=1 l=20n
Nd3p ckb c3 vdd vdd pmos_lvt nfin=2 l=20n
Nd3n ckb c3 vss vss nmos_lvt nfin=2 l=20n
Nd4p ck ckb vdd vdd pmos_lvt nfin=2 l=20n
Nd4n ck ckb vss vss nmos_lvt nfin=2 l=20n
* ---- capture: el = gf at the rising edge of ck ----
Xcap gf el ck ckb vdd vss el_dff
Cw_x  x  vss {cwl*cfac*wlf}
Cw_y  y  vss {cwl*cfac*wlf}
Cw_gr gr vss {cwl*cfac*wlf}
Cw_gf gf vss {cwl*cfac*wlf}
Cw_dg dg vss {cwl*cfac*wlf}
Cw_ab ab vss {cwl*cfac*wlf}
Cw_c1 c1 vss {cwl*cfac*wlf}
Cw_c2 c2 vss {cwl*cfac*wlf}
Cw_c3 c3 vss {cwl*cfac*wlf}
Cw_ckb ckb vss {cwl*cfac*wlf}
Cw_ck ck vss {cwl*cfac*wlf}
* stack nodes of the arbiter's and the capture NANDs, the same on both halves
Cw_xm xm vss {cwl*cfac*wlf}
Cw_ym ym vss {cwl*cfac*wlf}
Cw_a1 a1 vss {cwl*cfac*wlf}
Cw_a2 a2 vss {cwl*cfac*wlf}
.ends el_sampler
