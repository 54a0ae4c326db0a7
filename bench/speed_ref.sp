speed_ref: fixed reference simulation, the machine's speed for CI's CPU budget (never edit)
* A 15-stage ring of kit inverters run for a fixed simulated time at a fixed step, so its CPU
* time measures only the machine. It reads no project block.
Vdd vdd 0 0.7
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt nfin=4 l=20n
Nn out in vss vss nmos_lvt nfin=3 l=20n
Cl out vss 2f
.ends inv
X1  n1  n2  vdd 0 inv
X2  n2  n3  vdd 0 inv
X3  n3  n4  vdd 0 inv
X4  n4  n5  vdd 0 inv
X5  n5  n6  vdd 0 inv
X6  n6  n7  vdd 0 inv
X7  n7  n8  vdd 0 inv
X8  n8  n9  vdd 0 inv
X9  n9  n10 vdd 0 inv
X10 n10 n11 vdd 0 inv
X11 n11 n12 vdd 0 inv
X12 n12 n13 vdd 0 inv
X13 n13 n14 vdd 0 inv
X14 n14 n15 vdd 0 inv
X15 n15 n1  vdd 0 inv
.ic v(n1)=0
.control
set num_threads=1
tran 0.5p 40n 0 0.5p uic
meas tran t1 when v(n1)=0.35 rise=5
meas tran t2 when v(n1)=0.35 rise=105
let fring = 100/(t2 - t1)/1e9
echo "speed_ref_ring_ghz = $&fring"
rusage cputime
.endc
.end
