# trk_lever: the steering pair runs out of drain voltage

## Seen
The first form of lever C (hand decks in build/lever/hand, seven pairs, 2026-12-22 06:29 to
06:31 UTC, schematic DC): a tail of copies of the stage's starving devices, an nmos pair on vtrk
and vmid shifted up by pmos followers, the vtrk side into an lvt pmos diode that sets vlp. The
neutral's spread over the pairs was +-1.1% at 0.48 vdd, but vmid + 0.2 V raised frq by only +2%
to +8%.

## Cause
The tail tracks the stage only when its drain x sits near the stage's sn (0.2 V), and the lvt
diode at the stage's current density takes 0.41 to 0.49 V. At 0.665 V that leaves the pair 0.05
to 0.07 V, so the pair is in triode at vtrk = vmid. As vtrk rises x rises with it and the
dummy side, with more drain voltage, keeps its share.

## Fix
Three changes, each needed (06:40 to 06:49 UTC):
- slvt pmos for the diodes and the stage's pmos lever device: vlp rises by 0.06 to 0.08 V.
- A 1:3 split: the lever needs only a quarter of the tail at vtrk = vmid and reaches +30% well
  before the pair runs out of drain voltage (at vmid + 0.08 V).
- Followers with a 1-fin, 40 nm load, whose shift (0.09 to 0.22 V) keeps vtk under vdd at -40 C; a
  2-fin load shifted by 0.27 V and vtk clipped at vdd.
