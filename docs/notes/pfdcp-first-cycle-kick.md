# pfdcp: outliers at the window's bottom from the bench's first edge (seeds 12 and 19, tt)

## Seen
The tt run of bench/pfdcp with the first reference edge at 1 ns (`BALRO_PFDCP_SEEDS="8 ... 20"
signoff sim build/pfdcp/balro.toml pfdcp --corner tt`, 2026-12-21 04:38 UTC; rows in
build/pfdcp/keep2_tt/pfdcp_zeros.txt) gave zeros of -17.2 ps (seed 12) and -13.5 ps (seed 19) at
0.28 vdd, against -1.8 and -0.1 ps at vmid for the same seeds.
Seed 12's deck at 0.28 vdd with all four offsets (build/pfdcp/diag/d_s12_all_x0.28.sp, by hand,
SPICE_USERINIT_DIR=build/signoff/pfdcp.sim.pfdcp/spice) gave charges that are not monotonic in the
offset: +1.16, +0.10, +0.38, +0.05 fC at +3.3, -3.8, +6.4, -0.7 ps. Its waveforms (w12.sp): dn is
high from t = 0 (the operating point left the dn flop set) until 1.139 ns; in the next cycle up
and dn are 73.9 and 69.0 ps wide, yet the pump's output current peaks at 115 uA (2.7 x Icp) as
RESETN falls and the cycle's charge is 1.19 fC. The currents between the pulses stay under
0.02 fC a cycle.
With the pfd's draws set to zero (the pump's kept: d_s12_nopfd_x0.28.sp) the operating point
left no flop set, and the same cycles gave a straight line (slope 43.7 uA, zero about 0.5 ps);
with the pump's draws zero and the pfd's kept (d_s12_nopump_x0.28.sp) the charges were erratic
again.

## Cause
A bench artifact: a 1.14 ns dn pulse at the start (about 45 fC, 1.2 mV on vctrl) kicks the
pump's internal nodes; at the window's bottom the dump buffer (A2) and the servo recover slowly,
so for several cycles the source and sink nodes sit away from vctrl when the steering gates
switch, and their charge is shared into vctrl at the next pulse. In lock the pulses are a few
picoseconds of net width, so this start does not happen there; in acquisition it does (long
pulses), and the pump's slow recovery at 0.28 vdd stays a point to watch for the pump.

## Fix
The first reference and feedback edges now come 50 ps after the start (T1 in bench/pfdcp), so a
flop left set by the operating point gives a pulse of about 50 ps, not 1 ns. (An .ic that holds
both flops' QN high at the operating point was tried first: that deck stopped, 'timestep too
small'.) In the tt run after that fix (2026-12-21 05:02 UTC, build/pfdcp/keep3_tt) seed 12 gave
-1.49 ps at 0.28 vdd (was -17.2).

## Seen again: the first cycle after the start
That run still printed pfdcp_dead_zone_ps = 2 (seeds 9 and 18). Seed 18's charges at vmid were
not monotonic: -0.062 fC at +2.6 ps (the first cycle after the start) against +0.089 fC at
-1.4 ps. The same seed with one more start cycle (build/pfdcp/diag/r18.sp: offsets 0, 0, +2,
-5, +5, -2) gave -0.159 fC for the first cycle after the start (0.6 ps), and for the next four
+0.225, -0.054, +0.407, +0.089 fC at +2.6, -4.5, +5.6, -1.4 ps: a straight line (about 45 uA).
So in some seeds the first cycle after the start carries up to 0.3 fC (about 6 ps) that is not
the detector's; the cause (which node of the pfd or the sampler still settles then) is not
found.

## Fix, second part
The bench leaves out the first two cycles of every transient (NSKIP = 2; offsets 0, 0, +2, -5,
+5, -2 at vmid and 0, 0, +2 at the window's ends). The figures of the earlier runs (keep_tt,
keep2_tt, keep3_tt) used the first cycle after the start and are not the row's.
