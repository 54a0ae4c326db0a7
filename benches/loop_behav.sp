Balro loop, behavioural reference: ideal-law VCO and divider, digital PFD, current-law pump, real filter
* The loop with every analog block as its defining equation, for closing the loop before the
* transistor blocks and as the behavioural half of a split run. Not a sign-off bench: no row uses it.
* Parameters (first cut, architecture section 1): fvco = f0 + kvco*(vctrl - v0); N = 28; Icp = 43 uA;
* Rp 6k, Cp 17.4p, C2 0.87p. The reference leads the first feedback edge by 10 degrees (111 ps).
.param nn=28 f0=7.0e9 v0={0.48*vdd} kvco=5.0e9 icp=43e-6 tpe=111e-12 tfb1=1.5e-9
.param rp=6k cp=17.4p c2=0.87p

Vdd vdd 0 {vdd}
* --- VCO and divider as one phase integrator: v(ph) counts VCO cycles (1 V a cycle) ---
Bph 0 ph i = {f0} + {kvco}*(v(vctrl) - {v0})
Cph ph 0 1
.ic v(ph)=0
* fb rises when the divided phase crosses a whole number; its first rise is at tfb1 at f0.
Bfb fbv 0 v = {vdd/2}*(1 + tanh(20*sin(2*pi*(v(ph)/{nn} - {f0*tfb1/nn}))))
* --- reference: 250 MHz, first rising edge tpe ahead of the first feedback edge ---
Vref refv 0 pulse(0 {vdd} {tfb1 - tpe - 10p} 20p 20p {0.5/fref - 20p} {1/fref})
* --- three-state PFD: two resettable flops, reset from AND(up, dn) after 40 ps ---
Aadc [refv fbv] [refd fbd] adc1
.model adc1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Aone one_d d1
.model d1 d_pullup(load=1e-15)
Aup one_d refd nulls rst upd upbd dffm
Adn one_d fbd nulls rst dnd dnbd dffm
.model dffm d_dff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 rise_delay=5e-12 fall_delay=5e-12)
Anull nulls d0
.model d0 d_pulldown(load=1e-15)
Aand [upd dnd] rst and40
.model and40 d_and(rise_delay=40e-12 fall_delay=40e-12)
Adac [upd dnd] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
* --- pump: Icp times the up and dn levels, into vctrl ---
Bcp 0 vctrl i = {icp}*(v(up) - v(dn))/{vdd}
* --- loop filter ---
Rp vctrl vcp {rp*rfac}
Cp vcp 0 {cp*cfac}
C2 vctrl 0 {c2*cfac}
.ic v(vctrl)={v0} v(vcp)={v0}
.options method=trap
.tran 2p 300n
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop_behav.txt v(refv) v(fbv) v(vctrl)
.endc
.end
