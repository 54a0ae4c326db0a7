# trk_lever: with lvt devices the followers clip when cold and tilt the ring

## Seen
Lever C as the first round left it, with every slvt device changed to lvt and no other change
(hand deck build/lever2/hand/trk_c.sp, bench trk_lever's lever C alone, ngspice -b with signoff's
start-up file, seven pairs, 2026-12-22 07:09 UTC, schematic DC): frq rose by only +23.3% to
+26.3% at vmid + 0.2 V at the three -40 C pairs, against the +30% asked for. Widening the
followers from 128 to 384 fins brought it to +31.9% to +34.5%, but the osc bench cut to bands 0
and 15 (build/lever2/osc_trk.sp, `signoff sim build/lever2/balro_lever2.toml osc_trk --corner
ff|ss`, 07:15 UTC) then put the ring at 1.032 to 1.059 of today's at ff -40 C and 0.976 to 1.007
at ss 125 C, a spread of 8.3% that no fin scale brings inside +-3%.

## Cause
Both come from the followers' load, a pmos with its gate at vss. Its current falls with
temperature, and the weak-inversion follower's shift grows by 0.1 V from 125 C to -40 C (0.12 V
to 0.25 V at tt). When cold, vtk sits 0.12 V under vdd at vtrk = vmid (tt -40 C, vtk 0.583 V),
so at vmid + 0.2 V it clips at 0.698 V and the pair sees only 0.115 V. The lever side of the
pair is then left with 0.03 V of drain voltage, because an lvt diode holds vlp 0.06 to 0.08 V
lower than an slvt one. The same shift puts the pair's common source x 0.03 to 0.045 V above
the stage's sn when cold and 0.02 to 0.045 V below it when hot. The tail copies the stage
current only when x sits at sn, so the lever was too strong when cold and too weak when hot.

## Fix
Each follower is loaded by a pmos diode (Ncm on vmk, and Nct, its mirror, on vtk). The follower
and the diode carry one current and share vdd - vmid, so the shift is close to half of it at
every temperature. x now sits within 0.04 V of sn at the seven pairs (bench trk_lever, 07:41 UTC),
vtk stays clear of vdd when cold, and the ring at vtrk = vmid is within -1.1% to +1.4% of
today's at both pairs (the note "The tracking lever: a steered copy of the stage current").
