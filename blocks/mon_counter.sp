* mon_counter: 5-bit Gray-code counter of the monitor, clocked at the prescaler's output rate.
* A ripple chain of five toggle stages, each two static latches in a loop with one inversion (a
* 2-bit Johnson counter). Stage -1 is clocked by clk and gives b0 (the binary LSB); stage i
* (i = 0..3) is clocked by b(i): its latch G, transparent while b(i) = 1, toggles at the rising
* edge of b(i), at the odd multiples of 2^i counts, and is Gray bit g(i); its latch M,
* transparent while b(i) = 0, toggles at the falling edge of b(i) and is b(i+1), the clock of the
* next stage. Stage 3's M latch is b4 = g4. So every count moves exactly one latch that drives an
* output, every output comes straight from a latch's inverter (no gate between, no glitch), and
* there is no next-state logic at all.
* Latency: g0 moves 2 latch delays after the rising edge of clk, g(i) i+2, g4 5. Two counts keep
* their order as long as 3 latch delays (g3 at count 8k, then g0 at the next count) stay under
* one clock period; the bench reads 0.85 periods after the edge, so 5 latch delays must fit
* 0.85 * 286 ps at 3.5 GHz.
* rst (active high, asynchronous) holds the stage -1 clock high (ck = clk | rst) and sets the one
* opaque latch of each stage; the transparent latch follows, so the state under reset is count 0
* (g = 00000, b = 00000) with no contention once it has settled. The first rising edge of clk
* after rst falls gives count 1.
* Latches: TG-input latches for G (and stage -1's M), clocked-inverter (C2MOS) latches for the
* latches whose outputs clock the next stage (both their nodes are actively driven). Every latch
* has a clocked keeper, so every node has a DC operating point and a stopped clock loses nothing.
* Sized for clk up to 3.5 GHz at ff (the ring's top of ~13.8 GHz / 4), 1.75 GHz at 7 GHz out.
* Outputs drive the logic's synchroniser (~0.5 fF + a small gate).
* Devices: 4 (NOR2) + 2 (ck) + 2 (rstb) + 5 x 18 (latch pairs) + 5 (reset) = 103 transistors.

* ---- TG latch: transparent while en = 1 (enb = !en): x = d, y = !x; clocked keeper x = !y while en = 0 ----
.subckt mon_lat d x y en enb vdd vss
* transmission gate: 1 fin each, it charges only the latch's own inverter and keeper
.param mon_nf_tg = 1
* output inverter: 2 fins, y is a Gray output (~1 fF with the logic's input) or a data input
.param mon_nf_inv = 2
* clocked keeper: 1 fin, off while the gate writes, so it never fights it
.param mon_nf_kp = 1
Ntgn d   en  x   vss nmos_lvt nfin={mon_nf_tg} l=20n
Ntgp d   enb x   vdd pmos_lvt nfin={mon_nf_tg} l=20n
Nivp y   x   vdd vdd pmos_lvt nfin={mon_nf_inv} l=20n
Nivn y   x   vss vss nmos_lvt nfin={mon_nf_inv} l=20n
Nkp1 k1  y   vdd vdd pmos_lvt nfin={mon_nf_kp} l=20n
Nkp2 x   en  k1  vdd pmos_lvt nfin={mon_nf_kp} l=20n
Nkn2 x   enb k2  vss nmos_lvt nfin={mon_nf_kp} l=20n
Nkn1 k2  y   vss vss nmos_lvt nfin={mon_nf_kp} l=20n
Cw_x x vss {cwl*cfac*wlf}
* the keeper's stack nodes carry their local wire too (without it the 2.8 ps transient stopped
* at the count 11 -> 12: docs/notes/mon-counter-stack-nodes.md)
Cw_k1 k1 vss {cwl*cfac*wlf}
Cw_k2 k2 vss {cwl*cfac*wlf}
.ends mon_lat

* ---- C2MOS latch: transparent while en = 1: x = !d, y = !x; clocked keeper x = !y while en = 0 ----
* x and y are the next stage's clock pair: x is driven by the clocked inverter at every edge.
.subckt mon_latc d x y en enb vdd vss
* clocked inverter: 2 fins, it drives the next stage's clock (4 gates) and its own inverter
.param mon_nf_ci = 2
* output inverter: 2 fins, it drives the other half of the next stage's clock pair (4 gates);
* a fast y keeps the skew between the pair, where both latches are half open, short
.param mon_nf_inv = 2
* clocked keeper: 1 fin, as in mon_lat
.param mon_nf_kp = 1
Ncp1 c1  d   vdd vdd pmos_lvt nfin={mon_nf_ci} l=20n
Ncp2 x   enb c1  vdd pmos_lvt nfin={mon_nf_ci} l=20n
Ncn2 x   en  c2  vss nmos_lvt nfin={mon_nf_ci} l=20n
Ncn1 c2  d   vss vss nmos_lvt nfin={mon_nf_ci} l=20n
Nivp y   x   vdd vdd pmos_lvt nfin={mon_nf_inv} l=20n
Nivn y   x   vss vss nmos_lvt nfin={mon_nf_inv} l=20n
Nkp1 k1  y   vdd vdd pmos_lvt nfin={mon_nf_kp} l=20n
Nkp2 x   en  k1  vdd pmos_lvt nfin={mon_nf_kp} l=20n
Nkn2 x   enb k2  vss nmos_lvt nfin={mon_nf_kp} l=20n
Nkn1 k2  y   vss vss nmos_lvt nfin={mon_nf_kp} l=20n
Cw_x x vss {cwl*cfac*wlf}
* local wire on the stack nodes of the clocked inverter and the keeper, as in mon_lat
Cw_c1 c1 vss {cwl*cfac*wlf}
Cw_c2 c2 vss {cwl*cfac*wlf}
Cw_k1 k1 vss {cwl*cfac*wlf}
Cw_k2 k2 vss {cwl*cfac*wlf}
.ends mon_latc

.subckt mon_counter clk g0 g1 g2 g3 g4 rst vdd vss
* NOR2 ckb = !(clk | rst): series pmos 2 fins, nmos 1 fin; ckb drives 5 fins of gates, and its
* edges set the first latency; clk sees 3 fins, a light load on the prescaler's output
.param mon_nf_norp = 2
.param mon_nf_norn = 1
* ck inverter: 2 fins for 5 fins of gates
.param mon_nf_ck = 2
* reset devices: 2 fins against a 1-fin keeper (stacked 1 + 1 fin)
.param mon_nf_rst = 2
* ---- stage -1 clock: ckb = !(clk | rst), ck = !ckb; rst holds ck high ----
Nnp1 nx  clk vdd vdd pmos_lvt nfin={mon_nf_norp} l=20n
Nnp2 ckb rst nx  vdd pmos_lvt nfin={mon_nf_norp} l=20n
Nnn1 ckb clk vss vss nmos_lvt nfin={mon_nf_norn} l=20n
Nnn2 ckb rst vss vss nmos_lvt nfin={mon_nf_norn} l=20n
Ncip ck  ckb vdd vdd pmos_lvt nfin={mon_nf_ck} l=20n
Ncin ck  ckb vss vss nmos_lvt nfin={mon_nf_ck} l=20n
* rstb for the pmos reset devices: 1 fin, reset is slow
Nrip rstb rst vdd vdd pmos_lvt nfin=1 l=20n
Nrin rstb rst vss vss nmos_lvt nfin=1 l=20n
* ---- stage -1: b0 = xb0 toggles at each rising edge of ck ----
* G(-1): C2MOS, transparent while ck = 1: xb0 = !ym
Xgm ym xb0 yb0 ck ckb vdd vss mon_latc
* M(-1): TG, transparent while ck = 0: xm = yb0 (= !b0)
Xmm yb0 xm ym ckb ck vdd vss mon_lat
* reset: xm = 0 (ym = 1, b0 = 0)
Nrm xm rst vss vss nmos_lvt nfin={mon_nf_rst} l=20n
* ---- stage i = 0..3, clock pair (b(i), !b(i)) ----
* G(i): TG, transparent while b(i) = 1: g(i) = y = !b(i+1)
* M(i): C2MOS, transparent while b(i) = 0: b(i+1) = ym(i) = g(i)
* reset (b(i) = 0, G opaque): xg(i) = 1 so g(i) = 0, a pmos on rstb
Xg0 ym0 xg0 g0 xb0 yb0 vdd vss mon_lat
Xm0 g0 xm0 ym0 yb0 xb0 vdd vss mon_latc
Nr0 xg0 rstb vdd vdd pmos_lvt nfin={mon_nf_rst} l=20n
Xg1 ym1 xg1 g1 ym0 xm0 vdd vss mon_lat
Xm1 g1 xm1 ym1 xm0 ym0 vdd vss mon_latc
Nr1 xg1 rstb vdd vdd pmos_lvt nfin={mon_nf_rst} l=20n
Xg2 ym2 xg2 g2 ym1 xm1 vdd vss mon_lat
Xm2 g2 xm2 ym2 xm1 ym1 vdd vss mon_latc
Nr2 xg2 rstb vdd vdd pmos_lvt nfin={mon_nf_rst} l=20n
* stage 3: M(3) gives b4, which is g4
Xg3 g4 xg3 g3 ym2 xm2 vdd vss mon_lat
Xm3 g3 xm3 g4 xm2 ym2 vdd vss mon_latc
Nr3 xg3 rstb vdd vdd pmos_lvt nfin={mon_nf_rst} l=20n
Cw_nx nx vss {cwl*cfac*wlf}
Cw_ckb ckb vss {cwl*cfac*wlf}
Cw_ck ck vss {cwl*cfac*wlf}
Cw_rstb rstb vss {2*cwl*cfac*wlf} $ rstb runs past all five stages
Cw_ym ym vss {cwl*cfac*wlf}
Cw_yb0 yb0 vss {cwl*cfac*wlf}
Cw_ym0 ym0 vss {cwl*cfac*wlf}
Cw_ym1 ym1 vss {cwl*cfac*wlf}
Cw_ym2 ym2 vss {cwl*cfac*wlf}
.ends mon_counter
