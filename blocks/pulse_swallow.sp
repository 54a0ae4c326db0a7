* pulse_swallow: P and S counting of the pulse-swallow divider, N = 4P + S (P 4..7, S 0..3).
* clk is the prescaler's output; the three flops sample on its rising edge, the start of a
* prescaler cycle (prescaler45 samples mc three input cycles later).
* One 3-bit down counter c: it loads P at c = 001 and counts P, P-1, .. 1, so a period is P
* prescaler cycles. Its last three states are always 011, 010, 001 (P >= 4); mc is high in
* S of them: mc = NOT c2 AND (c1 ? s1 : s0), i.e. s1 in 011 and 010, s0 in 001, 2*s1 + s0 = S
* cycles of the P divide by 5 and the period is 4P + S input cycles. No S counter.
* Next state (don't care at 000, which goes to 111):
*   c0 <= NOT(c0 AND (c2 OR c1 OR NOT p0))
*   c1 <= NOT(c1 AND NOT c0  OR  NOT c1 AND c0 AND (c2 OR NOT p1))
*   c2 <= c2 AND (c1 OR c0)  OR  NOT c2 AND NOT c1 AND p2
* fb = c2 buffered: c2 rises only when P (>= 4) is loaded, once a period; duty (P-3)/P.
* Reset: rst (active high, asynchronous) forces both latches of every flop, c = 001 (fb low,
* mc = s0). After rst falls, the first rising clk edge loads P and fb rises on it.
* Flops: static transmission-gate flops (18 devices with the reset gates): the master node held
* by a clocked inverter, the slave node by a weak keeper; no node is dynamic, so the block has
* an operating point at every corner with the clock stopped.
* Devices 1 fin except the clock inverter, each flop's mq gate and slave gate (2 fins; the mq
* gate's reset device in the parallel half 1 fin), and the fb and mc drivers; slave keepers
* 1 fin at psw_lk length.
* Sized for clk up to 3.5 GHz (13.8 GHz / 4) in the first cut; measured with the TSPC prescaler
* (div bench, N = 16, 19, 27, 28): counts right with the divider's input at 1.25 times the ring's
* own top, pck up to 6.0 GHz at ff -40 C (24.1 GHz in) and 2.8 GHz at ss 125 C (11.2 GHz in).
* mc must settle within four input cycles of a pck edge (prescaler45 samples it at the edge that
* ends the prescaler cycle). 108 devices (54 here, 3 flops of 18).
.param psw_lk = 100n

.subckt pulse_swallow clk p0 p1 p2 s0 s1 rst mc fb vdd vss
* ---- clock: clk itself is one phase (prescaler45 drives it with 4 + 3 fins), ckn the other ----
Nckp ckn clk vdd vdd pmos_lvt nfin=2 l=20n
Nckn ckn clk vss vss nmos_lvt nfin=2 l=20n
* ---- rstb = NOT rst; static inverted program bits ----
Nrp rstb rst vdd vdd pmos_lvt nfin=1 l=20n
Nrn rstb rst vss vss nmos_lvt nfin=1 l=20n
Np0p p0b p0 vdd vdd pmos_lvt nfin=1 l=20n
Np0n p0b p0 vss vss nmos_lvt nfin=1 l=20n
Np1p p1b p1 vdd vdd pmos_lvt nfin=1 l=20n
Np1n p1b p1 vss vss nmos_lvt nfin=1 l=20n

* ---- flops (d q qb ck ckn r rb): c0 set at reset, c1 cleared, c2 kept as c2b (set) ----
Xc0 d0 c0 c0b clk ckn rst rstb vdd vss pswff_set
Xc1 d1 c1 c1b clk ckn rst rstb vdd vss pswff_clr
Xc2 d2b c2b c2 clk ckn rst rstb vdd vss pswff_set

* ---- d0 = NOT(c0 AND (c2 OR c1 OR p0b)) ----
N0pa d0 c0 vdd vdd pmos_lvt nfin=1 l=20n
N0pb d0 c2 a0 vdd pmos_lvt nfin=1 l=20n
N0pc a0 c1 b0 vdd pmos_lvt nfin=1 l=20n
N0pd b0 p0b vdd vdd pmos_lvt nfin=1 l=20n
N0na d0 c0 e0 vss nmos_lvt nfin=1 l=20n
N0nb e0 c2 vss vss nmos_lvt nfin=1 l=20n
N0nc e0 c1 vss vss nmos_lvt nfin=1 l=20n
N0nd e0 p0b vss vss nmos_lvt nfin=1 l=20n

* ---- d1 = NOT(c1 c0b + c1b c0 (c2 + p1b)) ----
* pull-down: (c1 -> c0b) in parallel with (c1b -> c0 -> (c2 || p1b))
N1na d1 c1 a1 vss nmos_lvt nfin=1 l=20n
N1nb a1 c0b vss vss nmos_lvt nfin=1 l=20n
N1nc d1 c1b b1 vss nmos_lvt nfin=1 l=20n
N1nd b1 c0 e1 vss nmos_lvt nfin=1 l=20n
N1ne e1 c2 vss vss nmos_lvt nfin=1 l=20n
N1nf e1 p1b vss vss nmos_lvt nfin=1 l=20n
* pull-up (dual): (c1 || c0b) in series with (c1b || c0 || (c2 -> p1b))
N1pa f1 c1 vdd vdd pmos_lvt nfin=1 l=20n
N1pb f1 c0b vdd vdd pmos_lvt nfin=1 l=20n
N1pc d1 c1b f1 vdd pmos_lvt nfin=1 l=20n
N1pd d1 c0 f1 vdd pmos_lvt nfin=1 l=20n
N1pe d1 c2 g1 vdd pmos_lvt nfin=1 l=20n
N1pf g1 p1b f1 vdd pmos_lvt nfin=1 l=20n

* ---- d2b = NOT(c2 (c1 + c0) + c2b c1b p2) ----
N2na d2b c2 a2 vss nmos_lvt nfin=1 l=20n
N2nb a2 c1 vss vss nmos_lvt nfin=1 l=20n
N2nc a2 c0 vss vss nmos_lvt nfin=1 l=20n
N2nd d2b c2b b2 vss nmos_lvt nfin=1 l=20n
N2ne b2 c1b e2 vss nmos_lvt nfin=1 l=20n
N2nf e2 p2 vss vss nmos_lvt nfin=1 l=20n
* pull-up (dual): (c2 || (c1 -> c0)) in series with (c2b || c1b || p2)
N2pa f2 c2 vdd vdd pmos_lvt nfin=1 l=20n
N2pb g2 c1 vdd vdd pmos_lvt nfin=1 l=20n
N2pc f2 c0 g2 vdd pmos_lvt nfin=1 l=20n
N2pd d2b c2b f2 vdd pmos_lvt nfin=1 l=20n
N2pe d2b c1b f2 vdd pmos_lvt nfin=1 l=20n
N2pf d2b p2 f2 vdd pmos_lvt nfin=1 l=20n

* ---- mcb = NOT(c2b (c1 s1 + c1b s0)); mc = NOT mcb drives the prescaler's NAND ----
Nmna mcb c2b am vss nmos_lvt nfin=1 l=20n
Nmnb am c1 bm vss nmos_lvt nfin=1 l=20n
Nmnc bm s1 vss vss nmos_lvt nfin=1 l=20n
Nmnd am c1b em vss nmos_lvt nfin=1 l=20n
Nmne em s0 vss vss nmos_lvt nfin=1 l=20n
Nmpa mcb c2b vdd vdd pmos_lvt nfin=1 l=20n
Nmpb fm c1 vdd vdd pmos_lvt nfin=1 l=20n
Nmpc fm s1 vdd vdd pmos_lvt nfin=1 l=20n
Nmpd mcb c1b fm vdd pmos_lvt nfin=1 l=20n
Nmpe mcb s0 fm vdd pmos_lvt nfin=1 l=20n
Nmcp mc mcb vdd vdd pmos_lvt nfin=2 l=20n
Nmcn mc mcb vss vss nmos_lvt nfin=2 l=20n

* ---- fb = NOT c2b; drives a flop clock, a sampler and a logic input ----
Nfbp fb c2b vdd vdd pmos_lvt nfin=4 l=20n
Nfbn fb c2b vss vss nmos_lvt nfin=3 l=20n

* local wire loads
Cw_ckn ckn vss {cwl*cfac*wlf}
Cw_rstb rstb vss {cwl*cfac*wlf}
Cw_p0b p0b vss {cwl*cfac*wlf}
Cw_p1b p1b vss {cwl*cfac*wlf}
Cw_c0 c0 vss {cwl*cfac*wlf}
Cw_c0b c0b vss {cwl*cfac*wlf}
Cw_c1 c1 vss {cwl*cfac*wlf}
Cw_c1b c1b vss {cwl*cfac*wlf}
Cw_c2 c2 vss {cwl*cfac*wlf}
Cw_c2b c2b vss {cwl*cfac*wlf}
Cw_d0 d0 vss {cwl*cfac*wlf}
Cw_d1 d1 vss {cwl*cfac*wlf}
Cw_d2b d2b vss {cwl*cfac*wlf}
Cw_a0 a0 vss {cwl*cfac*wlf}
Cw_b0 b0 vss {cwl*cfac*wlf}
Cw_e0 e0 vss {cwl*cfac*wlf}
Cw_a1 a1 vss {cwl*cfac*wlf}
Cw_b1 b1 vss {cwl*cfac*wlf}
Cw_e1 e1 vss {cwl*cfac*wlf}
Cw_f1 f1 vss {cwl*cfac*wlf}
Cw_g1 g1 vss {cwl*cfac*wlf}
Cw_a2 a2 vss {cwl*cfac*wlf}
Cw_b2 b2 vss {cwl*cfac*wlf}
Cw_e2 e2 vss {cwl*cfac*wlf}
Cw_f2 f2 vss {cwl*cfac*wlf}
Cw_g2 g2 vss {cwl*cfac*wlf}
Cw_am am vss {cwl*cfac*wlf}
Cw_bm bm vss {cwl*cfac*wlf}
Cw_em em vss {cwl*cfac*wlf}
Cw_fm fm vss {cwl*cfac*wlf}
Cw_mcb mcb vss {cwl*cfac*wlf}
.ends pulse_swallow

* Static positive-edge flop with asynchronous clear (r = 1: q = 0), 18 devices. Master gate
* open while ck is low: m = d, mq = NAND(m, rb) = NOT d; slave gate open while ck is high:
* qb = mq, q = NOR(qb, r) = d. The master node is held by a clocked inverter (off while its
* gate is open: the 1-fin next-state gates never fight it); the slave node by a weak inverter
* from q that the 2-fin mq gate overwrites through the 2-fin slave gate. Under reset mq = 1
* and the slave keeper makes qb = 1, so q stays 0 when r falls at any clock phase; qb is
* the slave node (NOT q), a light gate input.
.subckt pswff_clr d q qb ck ckn r rb vdd vss
Nt1n d ckn m vss nmos_lvt nfin=1 l=20n
Nt1p d ck m vdd pmos_lvt nfin=1 l=20n
* mq = NAND(m, rb), 2 fins: it writes the slave node
Nm1pa mq m vdd vdd pmos_lvt nfin=2 l=20n
Nm1pb mq rb vdd vdd pmos_lvt nfin=1 l=20n
Nm1na mq m ma vss nmos_lvt nfin=2 l=20n
Nm1nb ma rb vss vss nmos_lvt nfin=2 l=20n
* master keeper: clocked NOT mq -> m, on while ck is high
Nk1p k1a mq vdd vdd pmos_lvt nfin=1 l=20n
Nk1pc m ckn k1a vdd pmos_lvt nfin=1 l=20n
Nk1nc m ck k1b vss nmos_lvt nfin=1 l=20n
Nk1n k1b mq vss vss nmos_lvt nfin=1 l=20n
* slave gate, open while ck is high
Nt2n mq ck qb vss nmos_lvt nfin=2 l=20n
Nt2p mq ckn qb vdd pmos_lvt nfin=2 l=20n
* q = NOR(qb, r)
Ns1pa qa qb vdd vdd pmos_lvt nfin=1 l=20n
Ns1pb q r qa vdd pmos_lvt nfin=1 l=20n
Ns1na q qb vss vss nmos_lvt nfin=1 l=20n
Ns1nb q r vss vss nmos_lvt nfin=1 l=20n
* slave keeper NOT q -> qb, weak (1 fin at psw_lk)
Nk2p qb q vdd vdd pmos_lvt nfin=1 l={psw_lk}
Nk2n qb q vss vss nmos_lvt nfin=1 l={psw_lk}
Cw_m m vss {cwl*cfac*wlf}
Cw_mq mq vss {cwl*cfac*wlf}
Cw_ma ma vss {cwl*cfac*wlf}
Cw_qa qa vss {cwl*cfac*wlf}
Cw_k1a k1a vss {cwl*cfac*wlf}
Cw_k1b k1b vss {cwl*cfac*wlf}
.ends pswff_clr

* The same flop with asynchronous set (r = 1: q = 1): mq = NOR(m, r), q = NAND(qb, rb).
.subckt pswff_set d q qb ck ckn r rb vdd vss
Nt1n d ckn m vss nmos_lvt nfin=1 l=20n
Nt1p d ck m vdd pmos_lvt nfin=1 l=20n
* mq = NOR(m, r), 2 fins: it writes the slave node
Nm1pa ma m vdd vdd pmos_lvt nfin=2 l=20n
Nm1pb mq r ma vdd pmos_lvt nfin=2 l=20n
Nm1na mq m vss vss nmos_lvt nfin=2 l=20n
Nm1nb mq r vss vss nmos_lvt nfin=1 l=20n
Nk1p k1a mq vdd vdd pmos_lvt nfin=1 l=20n
Nk1pc m ckn k1a vdd pmos_lvt nfin=1 l=20n
Nk1nc m ck k1b vss nmos_lvt nfin=1 l=20n
Nk1n k1b mq vss vss nmos_lvt nfin=1 l=20n
Nt2n mq ck qb vss nmos_lvt nfin=2 l=20n
Nt2p mq ckn qb vdd pmos_lvt nfin=2 l=20n
* q = NAND(qb, rb)
Ns1pa q qb vdd vdd pmos_lvt nfin=1 l=20n
Ns1pb q rb vdd vdd pmos_lvt nfin=1 l=20n
Ns1na q qb qa vss nmos_lvt nfin=1 l=20n
Ns1nb qa rb vss vss nmos_lvt nfin=1 l=20n
Nk2p qb q vdd vdd pmos_lvt nfin=1 l={psw_lk}
Nk2n qb q vss vss nmos_lvt nfin=1 l={psw_lk}
Cw_m m vss {cwl*cfac*wlf}
Cw_mq mq vss {cwl*cfac*wlf}
Cw_ma ma vss {cwl*cfac*wlf}
Cw_qa qa vss {cwl*cfac*wlf}
Cw_k1a k1a vss {cwl*cfac*wlf}
Cw_k1b k1b vss {cwl*cfac*wlf}
.ends pswff_set
