# margins: pump up/down mismatch at the window bottom, ff 125 C 0.665 V

## Seen
`make crossings` (crossing ff_hot), that is
`signoff sim signoff/balro.toml pump --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/xing/crossings/pump-ff_hot`
on the working tree of 2026-12-21 04:15 UTC (blocks/pump.sp as committed in 8599f70):
mismatch_pct_max = 2.27 (the pump's target 2 %), at the window bottom (vctrl = 0.28*vdd = 0.186 V):
iup 41.08 uA against idn 40.16 uA at trim 8. From 0.30*vdd up the mismatch is 1.64 % and falls to
0.50 % over the rest of the window. The other three crossings meet it (ss -40 C 0.14 %,
ss with rfac 0.85 / cfac 0.90 1.37 %, ff -40 C with rfac 1.15 / cfac 1.10 0.15 %).

## Cause
The mechanism named in the design note 'pump: up/down mismatch at the window's ends (ss)', section
Still open: at the window
bottom the servo amplifier's nmos input pair is starved but not off; when hot, with low
thresholds, it pulls the replica bias toward its own mirror level and the pmos half needs an
input offset to outvote it, so the replica servo leaves vrep off vctrl (that note measured 11 mV at ss; the servo error was
not probed at this crossing). That note saw 2.99 % at ff 125 C 0.735 V; at this crossing's 0.665 V
the miss is smaller (2.27 %) but remains. The shape (a steep rise over the window's lowest
0.02*vdd only) fits the servo's input pair leaving its range there.

## Fix (for the pump's owner; not made here)
A rail-to-rail servo with a constant-gm input stage, or a level shift of vrep and vctrl into the
pmos pair's range. Until then the case stays listed as a crossing miss (a row or the
pending list). Its effect on the static phase error was not run here.

## Later (2026-12-22)
The pump's servo amplifiers got four times their area and doubled tails (docs/notes/pump-servo-
tails.md): the pump bench at ff 125 C, 0.665 V then read 1.70% (helper run, 02:02 UTC), under the
2% target. Not rerun at the crossing on the merged tree.
