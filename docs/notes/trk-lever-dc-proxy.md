# trk_lever: the DC proxy misses the ring's speed-up

## Seen
Lever C was sized so that frq = 1/(1/Isrc + 1/Isnk) at mid-swing matches today's stage within
+-2.3% at vtrk = vmid (bench trk_lever, seven pairs, 2026-12-22 06:58 UTC). The osc bench cut to
bands 0 and 15 (build/lever/osc_ref.sp and osc_trk.sp, `signoff sim
build/lever/balro_lever.toml osc_ref|osc_trk --corner ff|ss`, 06:53 to 06:55 UTC, schematic)
measured the ring with lever C 5.0% to 7.5% above today's at ff -40 C and 1.4% to 4.2% above it
at ss 125 C, in both bands at both window ends. The DC figure at those points was 0.98 to 1.02.

## Cause
The two stages carry the same current at mid-swing only. Sweeping the held output voltage
(hand deck build/lever/hand/os_ff.sp and os_ss.sp, ngspice -b with signoff's start-up file,
06:56 UTC, vctrl = 0.48 vdd, vtrk = vmid), lever C against today's stage:

| out / vdd | 0.1 | 0.25 | 0.5 | 0.75 | 0.9 |
|---|---|---|---|---|---|
| sink, ff -40 C | 1.208 | 1.100 | 1.010 | 0.995 | 0.993 |
| source, ff -40 C | 0.993 | 0.995 | 1.009 | 1.079 | 1.173 |
| sink, ss 125 C | 1.151 | 1.063 | 0.991 | 0.977 | |
| source, ss 125 C | 0.967 | 0.971 | 0.988 | 1.052 | |

(The ss 125 C point at 0.9 vdd did not converge.) Late in each edge, when the core device has
little Vds left, lever C keeps 8% to 21% more current. A likely reason: its lever devices take a
third of the current from fixed-gate devices, the floors among them, whose current falls sooner
as Vds shrinks. The
same sweep with lvt lever devices gave the same shape (1.194 to 0.984 for the sink at ff -40 C),
so the device flavour is not the cause. The drain capacitance that the lever devices add to sn
and sp is a small part: today's vco with off copies of them (osc_cap, 06:56 UTC) ran 0.3% to
1.7% faster.

## Fix
The neutral is now sized on oscillator runs. The osc bench cut to bands 0 and 15 runs on a copy
of vco.sp with the lever's blocks at ff -40 C and ss 125 C, against the same cut of today's vco,
and the fixed share's fins are set so that both bands at both window ends sit within +-3% of
today's ring. The DC proxy then reads 0.93 to 0.97 at vtrk = vmid. The floors keep a larger part
of their fins than the tuned devices, which took out the ring's 2% rise from the window bottom
to its top (the note "The tracking lever: a steered copy of the stage current" has the runs).
