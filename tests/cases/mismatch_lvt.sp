* mismatch.awk: every nmos_lvt and pmos_lvt transistor gets one draw, each instance its own copy
.param lmin = 20n
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n
Nn out in vss vss nmos_lvt nfin=2 l=20n $ pull-down
.ends inv
Vdd vdd 0 0.7
X1 a b vdd 0 inv
X2 b c vdd 0 inv
Nload c c 0 0 NMOS_LVT nfin=4 l={2*lmin}
.control
noise v(c) vdd dec 10 1k 1g
.endc
.end
