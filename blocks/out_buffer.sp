* out_buffer: tapered inverter chain from a ring node into the output load cload (30 fF).
* Taper about 3.4 a stage: a small first stage (about 0.5 fF, under 1% of a ring node's ~150 fF)
* and a last stage of 48/60 fins for edges of about 10 ps into 30 fF at 10 GHz. Three stages
* (inverting); pmos fins 1.25x nmos (an lvt pmos fin carries ~0.7x an nmos fin, the rest is taken
* by the threshold switching near mid-supply).
.subckt out_buffer in out vdd vss
* first stage: the ring node's load (a copy sits on each of the other ring nodes)
Nb1p n1 in  vdd vdd pmos_lvt nfin=5 l=20n
Nb1n n1 in  vss vss nmos_lvt nfin=4 l=20n
* second stage: taper 3.5
Nb2p n2 n1  vdd vdd pmos_lvt nfin=18 l=20n
Nb2n n2 n1  vss vss nmos_lvt nfin=14 l=20n
* last stage: drives cload
Nb3p out n2 vdd vdd pmos_lvt nfin=60 l=20n
Nb3n out n2 vss vss nmos_lvt nfin=48 l=20n
Cw_n1 n1 vss {cwl*cfac*wlf}
Cw_n2 n2 vss {cwl*cfac*wlf}
.ends out_buffer
