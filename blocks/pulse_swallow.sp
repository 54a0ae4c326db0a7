* pulse_swallow: P and S counters of the pulse-swallow divider, N = 4P + S (P 4..7, S 0..3).
* clk is the prescaler's output; every flop samples on its rising edge, which is the start
* of a prescaler cycle (prescaler45 samples mc three input cycles later).
*   c (3 bits) counts P, P-1, .. 1; at c = 1 (tc) it loads P again: P prescaler cycles.
*   s (2 bits) loads S at tc, counts down to 0 and holds there; mc = (s != 0): the first S
*   of the P cycles divide by 5, the other P - S by 4, so one period is 4P + S input cycles.
*   fb = c2 buffered: c2 rises only when P (>= 4) is loaded, once a period; duty (P-3)/P.
* Next state (tc implies c = 001 and s = 00, which lets the load terms be plain ORs):
*   c0 <= NAND(c0, NAND(tc, p0))        c1 <= (tc AND p1) OR XNOR(c1, c0)
*   c2 <= (tc AND p2) OR (c2 XOR NOR(c1, c0))
*   s0 <= (tc AND s0in) OR (s1 AND NOT s0)   s1 <= (tc AND s1in) OR (s1 AND s0)
* Reset: rst (active high, asynchronous) sets a two-flop synchroniser r1, rs; rs resets the
* counters to c = 001, s = 00 (fb low, mc low: prescaler divides by 4 while held). After rst
* falls, rs falls after the second clk edge, and the third edge loads P: fb's first rising
* edge is at that edge (2 to 3 prescaler cycles of 4 input cycles after the release).
* Flops: static transmission-gate master-slave with NAND/NOR in the loops for the
* asynchronous reset or set; all devices 1 fin except the clock and fb drivers.
* Sized for clk up to 3.5 GHz (13.8 GHz / 4) and 0.3 mW at 7 GHz input.
.subckt pulse_swallow clk p0 p1 p2 s0 s1 rst mc fb vdd vss

* ---- local clock: ck_n = INV(clk), ck_p = INV(ck_n); each drives 7 flops x 4 fins ----
* input inverter kept small (one flop-clock load on the prescaler's out)
Nck1p ck_n clk vdd vdd pmos_lvt nfin=3 l=20n
Nck1n ck_n clk vss vss nmos_lvt nfin=2 l=20n
Nck2p ck_p ck_n vdd vdd pmos_lvt nfin=4 l=20n
Nck2n ck_p ck_n vss vss nmos_lvt nfin=3 l=20n

* ---- reset inverter ----
Nrip rstb rst vdd vdd pmos_lvt nfin=1 l=20n
Nrin rstb rst vss vss nmos_lvt nfin=1 l=20n

* ---- reset synchroniser: r1, rs set by rst; r1 samples 0, rs samples r1 ----
Xr1 vss r1 ck_n ck_p rst rstb vdd vss pswff_set
Xr2 r1 rs ck_n ck_p rst rstb vdd vss pswff_set
Nrsp rsb rs vdd vdd pmos_lvt nfin=2 l=20n
Nrsn rsb rs vss vss nmos_lvt nfin=2 l=20n

* ---- counter flops (reset by rs): c0 set, c1 c2 s0 s1 cleared ----
Xc0 n0 c0 ck_n ck_p rs rsb vdd vss pswff_set
Xc1 n1 c1 ck_n ck_p rs rsb vdd vss pswff_rst
Xc2 n2 c2 ck_n ck_p rs rsb vdd vss pswff_rst
Xs0 m0 q0 ck_n ck_p rs rsb vdd vss pswff_rst
Xs1 m1 q1 ck_n ck_p rs rsb vdd vss pswff_rst

* ---- terminal count tc = (c == 001) = NOR3(c2, c1, c0b) ----
Xi0 c0 c0b vdd vss pswinv
Xtc c2 c1 c0b tc vdd vss pswnor3
* ---- c0 <= NAND(c0, NAND(tc, p0)) ----
Xa0 tc p0 l0b vdd vss pswnand2
Xn0 c0 l0b n0 vdd vss pswnand2
* ---- c1 <= (tc AND p1) OR XNOR(c1, c0) ----
Xa1 tc p1 l1b vdd vss pswnand2
Xx1 c1 c0 x1 vdd vss pswxnor2
Xx1i x1 x1b vdd vss pswinv
Xn1 l1b x1b n1 vdd vss pswnand2
* ---- c2 <= (tc AND p2) OR (c2 XOR NOR(c1, c0)) ----
Xa2 tc p2 l2b vdd vss pswnand2
Xz2 c1 c0 z2 vdd vss pswnor2
Xx2 c2 z2 x2 vdd vss pswxnor2
Xn2 l2b x2 n2 vdd vss pswnand2
* ---- s0 <= (tc AND s0) OR (q1 AND NOT q0) ----
Xb0 tc s0 k0b vdd vss pswnand2
Xi1 q0 q0b vdd vss pswinv
Xd0 q1 q0b d0b vdd vss pswnand2
Xm0 k0b d0b m0 vdd vss pswnand2
* ---- s1 <= (tc AND s1) OR (q1 AND q0) ----
Xb1 tc s1 k1b vdd vss pswnand2
Xd1 q1 q0 d1b vdd vss pswnand2
Xm1 k1b d1b m1 vdd vss pswnand2
* ---- mc = q1 OR q0 (drives the prescaler's flop-3 gate) ----
Xo1 q1 q0 mcb vdd vss pswnor2
Nmcp mc mcb vdd vdd pmos_lvt nfin=2 l=20n
Nmcn mc mcb vss vss nmos_lvt nfin=2 l=20n

* ---- fb = c2 through two inverters; the last drives a flop clock, a sampler and a logic input ----
Nfb1p fbb c2 vdd vdd pmos_lvt nfin=2 l=20n
Nfb1n fbb c2 vss vss nmos_lvt nfin=1 l=20n
Nfb2p fb fbb vdd vdd pmos_lvt nfin=4 l=20n
Nfb2n fb fbb vss vss nmos_lvt nfin=3 l=20n

* local wire loads
Cw_ck_n ck_n vss {cwl*cfac*wlf}
Cw_ck_p ck_p vss {cwl*cfac*wlf}
Cw_rstb rstb vss {cwl*cfac*wlf}
Cw_r1 r1 vss {cwl*cfac*wlf}
Cw_rs rs vss {cwl*cfac*wlf}
Cw_rsb rsb vss {cwl*cfac*wlf}
Cw_c0 c0 vss {cwl*cfac*wlf}
Cw_c1 c1 vss {cwl*cfac*wlf}
Cw_c2 c2 vss {cwl*cfac*wlf}
Cw_q0 q0 vss {cwl*cfac*wlf}
Cw_q1 q1 vss {cwl*cfac*wlf}
Cw_n0 n0 vss {cwl*cfac*wlf}
Cw_n1 n1 vss {cwl*cfac*wlf}
Cw_n2 n2 vss {cwl*cfac*wlf}
Cw_m0 m0 vss {cwl*cfac*wlf}
Cw_m1 m1 vss {cwl*cfac*wlf}
Cw_c0b c0b vss {cwl*cfac*wlf}
Cw_tc tc vss {cwl*cfac*wlf}
Cw_l0b l0b vss {cwl*cfac*wlf}
Cw_l1b l1b vss {cwl*cfac*wlf}
Cw_l2b l2b vss {cwl*cfac*wlf}
Cw_x1 x1 vss {cwl*cfac*wlf}
Cw_x1b x1b vss {cwl*cfac*wlf}
Cw_z2 z2 vss {cwl*cfac*wlf}
Cw_x2 x2 vss {cwl*cfac*wlf}
Cw_k0b k0b vss {cwl*cfac*wlf}
Cw_k1b k1b vss {cwl*cfac*wlf}
Cw_q0b q0b vss {cwl*cfac*wlf}
Cw_d0b d0b vss {cwl*cfac*wlf}
Cw_d1b d1b vss {cwl*cfac*wlf}
Cw_mcb mcb vss {cwl*cfac*wlf}
Cw_fbb fbb vss {cwl*cfac*wlf}
.ends pulse_swallow

* ---- gates and flops used only by pulse_swallow (names prefixed psw) ----
* minimum gates: 1-fin devices, the rate is at most 3.5 GHz
.subckt pswinv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=1 l=20n
Nn y a vss vss nmos_lvt nfin=1 l=20n
.ends pswinv

.subckt pswnand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt nfin=1 l=20n
Npb y b vdd vdd pmos_lvt nfin=1 l=20n
Nna y a s vss nmos_lvt nfin=1 l=20n
Nnb s b vss vss nmos_lvt nfin=1 l=20n
Cw_s s vss {cwl*cfac*wlf}
.ends pswnand2

.subckt pswnor2 a b y vdd vss
Npa s a vdd vdd pmos_lvt nfin=1 l=20n
Npb y b s vdd pmos_lvt nfin=1 l=20n
Nna y a vss vss nmos_lvt nfin=1 l=20n
Nnb y b vss vss nmos_lvt nfin=1 l=20n
Cw_s s vss {cwl*cfac*wlf}
.ends pswnor2

* NOR3: three series pmos, 2 fins each so the rise is not the slowest edge
.subckt pswnor3 a b c y vdd vss
Npa s1 a vdd vdd pmos_lvt nfin=2 l=20n
Npb s2 b s1 vdd pmos_lvt nfin=2 l=20n
Npc y c s2 vdd pmos_lvt nfin=2 l=20n
Nna y a vss vss nmos_lvt nfin=1 l=20n
Nnb y b vss vss nmos_lvt nfin=1 l=20n
Nnc y c vss vss nmos_lvt nfin=1 l=20n
Cw_s1 s1 vss {cwl*cfac*wlf}
Cw_s2 s2 vss {cwl*cfac*wlf}
.ends pswnor3

* XNOR2 = NOT(a XOR b), static: y = a'b' + ab built as the complex gate AOI on (a, b, NOR(a,b))
* y = NOR(AND(a,b), NOR(a,b)) inverted twice -> use XNOR = OAI: y = NOT((a+b) AND NAND(a,b))
.subckt pswxnor2 a b y vdd vss
* nd = NAND(a, b)
Npa nd a vdd vdd pmos_lvt nfin=1 l=20n
Npb nd b vdd vdd pmos_lvt nfin=1 l=20n
Nna nd a ns vss nmos_lvt nfin=1 l=20n
Nnb ns b vss vss nmos_lvt nfin=1 l=20n
* y = NOT((a OR b) AND nd): pull-down (a || b) in series with nd; pull-up nd || (a series b)
Nn1 y nd t vss nmos_lvt nfin=1 l=20n
Nn2 t a vss vss nmos_lvt nfin=1 l=20n
Nn3 t b vss vss nmos_lvt nfin=1 l=20n
Np1 y nd vdd vdd pmos_lvt nfin=1 l=20n
Np2 u a vdd vdd pmos_lvt nfin=1 l=20n
Np3 y b u vdd pmos_lvt nfin=1 l=20n
Cw_nd nd vss {cwl*cfac*wlf}
Cw_ns ns vss {cwl*cfac*wlf}
Cw_t t vss {cwl*cfac*wlf}
Cw_u u vss {cwl*cfac*wlf}
.ends pswxnor2

* Static positive-edge flop, asynchronous clear (r = 1: q = 0). Master transparent while
* the clock is low: m1 = d, mq = NAND(m1, rb) = NOT d; slave transparent while high:
* s1 = mq, q = NOR(s1, r) = d. Under reset mq = 1 and s1 = 1, so q stays 0 when r falls
* at any clock phase.
.subckt pswff_rst d q ckn ckp r rb vdd vss
* master transmission gate (on while clk low: ckn high)
Nt1n d ckn m1 vss nmos_lvt nfin=1 l=20n
Nt1p d ckp m1 vdd pmos_lvt nfin=1 l=20n
* mq = NAND(m1, rb)
Nm1pa mq m1 vdd vdd pmos_lvt nfin=1 l=20n
Nm1pb mq rb vdd vdd pmos_lvt nfin=1 l=20n
Nm1na mq m1 ma vss nmos_lvt nfin=1 l=20n
Nm1nb ma rb vss vss nmos_lvt nfin=1 l=20n
* master keeper: INV(mq) back to m1 through a gate on while clk high
Nmkp mk mq vdd vdd pmos_lvt nfin=1 l=20n
Nmkn mk mq vss vss nmos_lvt nfin=1 l=20n
Nt2n mk ckp m1 vss nmos_lvt nfin=1 l=20n
Nt2p mk ckn m1 vdd pmos_lvt nfin=1 l=20n
* slave transmission gate (on while clk high)
Nt3n mq ckp s1 vss nmos_lvt nfin=1 l=20n
Nt3p mq ckn s1 vdd pmos_lvt nfin=1 l=20n
* q = NOR(s1, r)
Ns1pa qa s1 vdd vdd pmos_lvt nfin=1 l=20n
Ns1pb q r qa vdd pmos_lvt nfin=1 l=20n
Ns1na q s1 vss vss nmos_lvt nfin=1 l=20n
Ns1nb q r vss vss nmos_lvt nfin=1 l=20n
* slave keeper: INV(q) back to s1 through a gate on while clk low
Nskp sk q vdd vdd pmos_lvt nfin=1 l=20n
Nskn sk q vss vss nmos_lvt nfin=1 l=20n
Nt4n sk ckn s1 vss nmos_lvt nfin=1 l=20n
Nt4p sk ckp s1 vdd pmos_lvt nfin=1 l=20n
Cw_m1 m1 vss {cwl*cfac*wlf}
Cw_mq mq vss {cwl*cfac*wlf}
Cw_ma ma vss {cwl*cfac*wlf}
Cw_mk mk vss {cwl*cfac*wlf}
Cw_s1 s1 vss {cwl*cfac*wlf}
Cw_qa qa vss {cwl*cfac*wlf}
Cw_sk sk vss {cwl*cfac*wlf}
.ends pswff_rst

* Same flop with asynchronous set (r = 1: q = 1): mq = NOR(m1, r), q = NAND(s1, rb).
.subckt pswff_set d q ckn ckp r rb vdd vss
Nt1n d ckn m1 vss nmos_lvt nfin=1 l=20n
Nt1p d ckp m1 vdd pmos_lvt nfin=1 l=20n
* mq = NOR(m1, r)
Nm1pa ma m1 vdd vdd pmos_lvt nfin=1 l=20n
Nm1pb mq r ma vdd pmos_lvt nfin=1 l=20n
Nm1na mq m1 vss vss nmos_lvt nfin=1 l=20n
Nm1nb mq r vss vss nmos_lvt nfin=1 l=20n
Nmkp mk mq vdd vdd pmos_lvt nfin=1 l=20n
Nmkn mk mq vss vss nmos_lvt nfin=1 l=20n
Nt2n mk ckp m1 vss nmos_lvt nfin=1 l=20n
Nt2p mk ckn m1 vdd pmos_lvt nfin=1 l=20n
Nt3n mq ckp s1 vss nmos_lvt nfin=1 l=20n
Nt3p mq ckn s1 vdd pmos_lvt nfin=1 l=20n
* q = NAND(s1, rb)
Ns1pa q s1 vdd vdd pmos_lvt nfin=1 l=20n
Ns1pb q rb vdd vdd pmos_lvt nfin=1 l=20n
Ns1na q s1 qa vss nmos_lvt nfin=1 l=20n
Ns1nb qa rb vss vss nmos_lvt nfin=1 l=20n
Nskp sk q vdd vdd pmos_lvt nfin=1 l=20n
Nskn sk q vss vss nmos_lvt nfin=1 l=20n
Nt4n sk ckn s1 vss nmos_lvt nfin=1 l=20n
Nt4p sk ckp s1 vdd pmos_lvt nfin=1 l=20n
Cw_m1 m1 vss {cwl*cfac*wlf}
Cw_mq mq vss {cwl*cfac*wlf}
Cw_ma ma vss {cwl*cfac*wlf}
Cw_mk mk vss {cwl*cfac*wlf}
Cw_s1 s1 vss {cwl*cfac*wlf}
Cw_qa qa vss {cwl*cfac*wlf}
Cw_sk sk vss {cwl*cfac*wlf}
.ends pswff_set
