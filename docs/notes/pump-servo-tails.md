# pump: the servo's tails doubled for the window bottom at ff 125 C

## Seen
The pump's up/down mismatch at ff 125 C, vdd 0.665 V was 2.27% at the window bottom against its
2% target (docs/notes/margins-pump-ff-hot.md). The pump bench's first part by hand (trim 8, ideal
iref, build/spe/hand/dcmm.sh, 2026-12-22 01:17 UTC, schematic) gives the same 2.27%, with the
servo's error vrep - vctrl at 18.7 mV there.

| servo tails (nmos / pmos fins) | mismatch_pct_max | servo error at 0.28 vdd |
|---|---|---|
| 8 / 20 (2 units each) | 2.27 % | 18.7 mV |
| 8 / 40 | 1.74 % | 12.9 mV |
| 16 / 40 (4 units each) | 1.69 % | 12.5 mV |

## Cause
At the bottom the nmos pair is starved and its mirror output still pushes vbp toward its own
diode level (docs/notes/pump-window-mismatch.md). The pmos pair must outvote it, and the input
offset that this takes falls with the pmos pair's gm, so with its tail current.

## Fix
Both servo tails at 4 units (10.8 uA each; the nmos tail too, so that the window top keeps the
same balance). The supply current grows by 10.8 uA. The servo error at ss, 0.28 vdd fell from
6.3 to -0.6 mV, and the dump buffer's offset there from 8.4 to 4.1 mV, because vdump no longer
carries the up/down difference (pump alone, ideal iref). The pump bench's runs are in
docs/notes/pfdcp-spread-area.md.
