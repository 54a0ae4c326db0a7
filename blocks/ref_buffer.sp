* ref_buffer: the reference input buffer (architecture section 1: ref_in -> buf). Two inverters
* in series (non-inverting) between the IP's ref pin and the two users of the reference inside the
* IP: the PFD's flop (its clock inverter, 2+2 fins) and the early/late
* sampler's ref input (arbiter NAND 3+3 fins and capture NAND 1+1+1 fins: 9 fins), plus the global
* wire between them: about 2 fF in all.
* Why it is there: the pin's own source (the reference generator's 1 kOhm in the benches, a pad or
* a clock net on chip) then sees one plain gate instead of the flop's extracted RC network, so
* the reference net is no longer the stiff node on which trap rang ('trouble with node ref',
* design review L14); and the PFD and the sampler get an edge of their own drive, whatever the
* source's slew.
* Delay 9.8 ps, rise 8.8 ps at tt (bench/loop, ref_buf_delay_ps, loop run of 2026-12-21): it sits inside the loop's
* reference path only, so the loop nulls the phase at the detector's inputs; the offset between
* the ref pin and fb is this delay (the loop bench prints both).
.subckt ref_buffer in out vdd vss
* first inverter, 2/2 fins: a light load on the source (about 0.3 fF, one time constant of
* 0.3 ps behind 1 kOhm), fan-out about 3.5 into the second stage; pmos and nmos alike (ASAP7's
* lvt fins have near-equal drive), so the switching point sits near vdd/2
Nb1p mid in  vdd vdd pmos_lvt nfin=2 l=20n
Nb1n mid in  vss vss nmos_lvt nfin=2 l=20n
* second inverter, 4/3 fins: the same drive as pulse_swallow's fb driver (Nfbp 4, Nfbn 3), so ref
* and fb reach the PFD's two flops and the sampler's symmetric arbiter with the same slew into
* the same kind of load (about 2 fF: fan-out about 3, 10-90% edges of about 12 ps at tt)
Nb2p out mid vdd vdd pmos_lvt nfin=4 l=20n
Nb2n out mid vss vss nmos_lvt nfin=3 l=20n
* local wire load of the inner node
Cw_mid mid vss {cwl*cfac*wlf}
.ends ref_buffer
