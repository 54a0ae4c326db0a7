# div: the divider was too heavy for the whole-loop transient

## Seen
The whole transistor loop had 932 devices and ran at 15-35 s per ns of simulated time; the
divider held 310 of them (pulse_swallow 242, prescaler45 68): seven 24-device static flops
(two of them a reset synchroniser), a 3-bit P counter and a 2-bit S counter with their gates.
The divider alone, 10 ns at 7 GHz input with a 2 ps maximum step (rst released at 0.3 ns,
N = 28, clock from a pulse source through 200 Ohm, fb loaded by 1 fF, `tran 2p 10n 0 2p uic`,
tt, 25 C, own folder with signoff's tt header), took 76.2 s of analysis time.

## Cause
Function spread over too many state bits and gates: a separate S counter, a two-flop
synchroniser, XNOR gates of 12 devices and static flops with clocked keepers everywhere.

## Fix
- pulse_swallow: one 3-bit down counter only. Its last three states are always 011, 010,
  001 (P >= 4), so mc = NOT c2 AND (c1 ? s1 : s0) is high in 2*s1 + s0 = S of the P
  prescaler cycles: no S counter. Next state in three complex gates (8, 12, 12 devices);
  reset forces both latches of each flop (no synchroniser). 18-device flops: the master
  node held by a clocked inverter (the 1-fin next-state gates never fight it), the slave
  node by a weak inverter. 108 devices.
- prescaler45: same state machine, 12-device flops (transmission gates, weak feedback
  inverters of 1 fin at l = 100 nm, 2-fin write paths), out taken from one inverter. 50 devices.
- The divider is now 158 devices. The same 10 ns run took 31.9 s.
