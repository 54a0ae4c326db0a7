# loop: at ff the loop stops inside the PFD's kit flops as their reset releases

## Seen
Loop bench at ff with the buffer-load and stack-node fixes (`signoff sim build/loop/balro.toml
loop --corner ff`, candidate blocks build/loop/blocks, 2026-12-21 04:26 UTC; retries.txt):

    tran.sp attempt 1 at max step 2.8p: ... time = 1.63336e-08 ... cause unrecorded.
    tran.sp attempt 2 at max step 2.604p: ... time = 1.23472e-08 ... cause unrecorded.
    settle.sp attempt 1 at max step 2.8p: ... time = 1.08667e-08 ... cause unrecorded.

The transistor run went through at 2.42 ps. The two transistor stops lie one reference period
apart (12.347 and 16.334 ns), at the detector's comparisons after the release (12 ns).
The second one again by hand, every node kept from 11.8 ns (build/loop/fft/f1.sp, 2.604 ps, 5
minutes): the step had already fallen from 2.6 to 1.5..1.9 ps while up and dn fell and the kit
flops' QN rose, i.e. as the reset released (rstn -0.03 -> 0.06 -> 0.38 V in the last two steps);
the nodes that jump back and forth in the last steps are the RC-extracted inner nodes of both
DFFASRHQNx1 cells (n_m13_d, n_22_1, n_m5_d, ...: 0.189 -> 0.227 -> 0.113 V, against a steady fall
before). 'cause unrecorded' means that no node failed ngspice's own test: a device model
(BSIM-CMG, OSDI) reported that it had not converged.

## Cause
The kit flop is an extracted netlist: some thirty devices and about a hundred resistors and
sub-femtofarad capacitors. Its inner nodes have time constants far under the step; at ff, where
the edges are fastest, the trapezoidal rule rings on them as the reset releases and the devices
on those nodes fail to converge.

## Fix (blocks/pfd.sp, 2026-12-21 05:55 UTC)
Own transistor flops (build/loop/pfd_own.sp): the kit cell's schematic topology and fins (the
ASAP7 7.5-track library's DFFASRHQNx1 schematic) with D and SETN tied high, the devices those
ties hold off left out (25 devices a flop), and the local wire load on every inner node in place
of the extraction. Runs at ff, the same decks with only the pfd changed (build/loop/fft):
- whole transistor loop, 2.8 ps, to 26 ns (o28.sp, 12 minutes under load): runs through the two
  comparisons where the kit flop stopped; the phase error goes 110.5, 96.2, 77.4, 59.0 ps
  (kit flop, 2.42 ps run: 107.7, 92.6, 73.5, 54.8 ps);
- settling deck, 2.8 ps, to 60 ns (so28.sp, 8.6 minutes): runs through; with the kit flop the
  same deck stopped at 10.87 ns (2.8 ps) and 14.85 ns (2.604 ps).
The pfd bench (`signoff sim build/loop/own.toml pfd --corner C`, candidate blocks
build/loop/blocks_own), own flops against the kit flop (tt, signoff/balro.toml run in
build/signoff/balro.sim.pfd):

| corner | reset overlap ps | slope uA | zero ps | dead zone ps |
|---|---|---|---|---|
| tt own | 47.7 | 45.5 | -0.56 | 0 |
| ss own | 66.7 | 46.3 | -1.98 | 0 |
| ff own | 35.6 | 45.2 | 0.48 | 0 |
| tt kit | 68.2 | 47.0 | -0.02 | 0 |

The overlap is shorter than the kit flop's (plan R2: 30..45 ps; tt and ss still over it). Not run
with the own flops yet: the 20-seed pfdcp bench and the whole loop bench at any corner.

## Repeat
    export SPICE_USERINIT_DIR=$PWD/build/signoff/loop.sim.loop/spice
    cd build/loop/fft && ngspice -b f1.sp     # kit flop: stops at 12.347 ns
    ngspice -b o28.sp                         # own flops: runs through 26 ns
