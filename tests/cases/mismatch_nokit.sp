* mismatch.awk: a transistor of a model without mismatch (nokit_nmos) stops the rewrite
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n
Nn out in vss vss nmos_lvt nfin=2 l=20n
.ends inv
.subckt buf in out vdd vss
Xa in mid vdd vss inv
Nb out mid vss vss nokit_nmos nfin=2 l=20n
.ends buf
Vdd vdd 0 0.7
Xb a y vdd 0 buf
.end
