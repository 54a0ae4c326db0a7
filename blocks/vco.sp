* vco: level file of the ring VCO. Three ring_stage in a ring, one ring_bias (vbn and vbp for the
* stages' tuned devices), out_buffer on ring node n1 driving out, a second out_buffer on n2 as the
* clock tap ck for the prescaler, and a dummy out_buffer on n3, so the three ring nodes carry
* equal loads (next stage + one buffer input + the bank + the global wire). Band code b3..b0:
* 0 = every bank switch off = fastest.
* Leaf blocks (ring_stage, ring_bias, out_buffer) are supplied by signoff; this file includes none.
.subckt vco vctrl b0 b1 b2 b3 out ck vdd vss
Xb   vctrl vbn vbp vdd vss ring_bias
Xs1  n3 n1 vctrl vbn vbp b0 b1 b2 b3 vdd vss ring_stage
Xs2  n1 n2 vctrl vbn vbp b0 b1 b2 b3 vdd vss ring_stage
Xs3  n2 n3 vctrl vbn vbp b0 b1 b2 b3 vdd vss ring_stage
Xob  n1 out vdd vss out_buffer
Xck  n2 ck  vdd vss out_buffer
Xdm  n3 nd  vdd vss out_buffer
* each buffer copy drives a drawn copy of out's load (30 fF): the three ring nodes see equal buffer
* inputs (equal Miller load), and no 60/48-fin last stage drives femtofarads (a stiff node: trap
* rang on ck and nd and the loop bench's band stage stopped at ff, docs/notes/loop-ff-buffer-load.md)
Cck  ck  vss {30f*cfac}
Cdm  nd  vss {30f*cfac}
* global wire loads on the nets between blocks
Cw_n1  n1  vss {cwg*cfac*wlf}
Cw_n2  n2  vss {cwg*cfac*wlf}
Cw_n3  n3  vss {cwg*cfac*wlf}
Cw_vbp vbp vss {cwg*cfac*wlf}
Cw_vbn vbn vss {cwg*cfac*wlf}
Cw_nd  nd  vss {cwg*cfac*wlf}
.ends vco
