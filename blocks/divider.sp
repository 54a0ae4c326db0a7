* divider: level file of the pulse-swallow feedback divider, N = 4P + S (16..28).
* ck (the VCO's clock tap) -> prescaler45 (4/5) -> pck -> pulse_swallow (P, S counters) -> fb;
* pulse_swallow returns mc to the prescaler. pck also clocks the monitor's Gray counter.
* rst (div_rst, active high, asynchronous) holds the counters and fb low; the prescaler runs
* on (dividing by 4) while it is held.
.subckt divider ck p0 p1 p2 s0 s1 rst fb pck vdd vss
Xpre ck mc pck vdd vss prescaler45
Xpsw pck p0 p1 p2 s0 s1 rst mc fb vdd vss pulse_swallow
* nets between the two blocks
Cw_mc mc vss {cwg*cfac*wlf}
Cw_pck pck vss {cwg*cfac*wlf}
.ends divider
