# ring: fine trim of the stage current, second attempt (whole stage slices)

This is the second of the trim's recorded attempts. At ss it holds code 64 to today's ring
within 1% at three of the four checked points at each temperature, meets the reach, and keeps
Kvco/f within 8% of code 64's. It misses the Kvco/f target of 5%, the step limits at ss 125 C
and ff -40 C, code 64 at band 15's top and at ff, and the device count of the first attempt.
ring_stage on the branch h-ring2 carries it.

## Design
Today's stage is cut into 88 shares (one share is one 40n fin of Nsn, Nsb and Nfn). A base of
64 shares is always on, and bits 3 to 6 switch slices of 3, 6, 12 and 24 shares. A slice is a
scaled copy of the whole stage: core inverter, the three tuned devices, both floors, all on the
stage's own gates (in, vctrl, vbn, vbp). The core, vbp-side and pmos floor fins are 3.64, 4 and
1.36 a share, rounded so that code 64 (base and bit 6) has exactly today's fins. Every current
of a slice then scales with its share, and the ring's f separates into a factor of vctrl and a
factor of the code to first order.

- A slice is switched at the sources of its tuned devices (nmos and pmos, twice their fins) and
  its floors are gated by the bit (the pmos side by its complement). The core of a slice sits
  on its own source nodes exactly as the base does.
- A share is 1.1% of the stage, too coarse for a step of 0.5%, so bits 0 to 2 add 1, 2 and 4
  units of about 3/8 share to the base. A unit is one long fin on each current-setting gate
  (four on vbp), as in the first attempt, behind drain-side switches.
- The off slices keep their core drains on the output. Cfix was lowered from 72 fF to 63.5 fF
  to take this back at code 64.
- ring_bias is unchanged. vco gains the ports ft0..ft6 and passes them to every stage.

| part | devices a stage |
|---|---|
| slices, bits 3 to 6 (core 2, tuned 3, floors 2, switches 2, inverter 2) | 44 |
| low units, bits 0 to 2 (nmos 4, pmos 3, inverter 2) | 27 |
| added in all | 71 |

The first attempt added 63 devices a stage. The slices alone would need 44, but a pull-down-only
form of the low bits (12 devices) made step 63 to 64 negative at band 15, so the low bits went
back to both sides.

## Sizing runs
All runs are hand decks of both rings side by side (today's ring and the trimmed one, each with
its buffers and cload, build/char/tr.sh), schematic, at band 0 and band 15 and both window ends
(0.28 and 0.68 vdd), f over four periods on out. Runs a to f at ss -40 C, 2026-12-22
20:27..20:44 UTC, set the switch placement, Cfix and the unit lengths. Two failures met on the
way have their own notes (ring-slice-core-switch.md, ring-slice-low-bits.md). Run f stopped at
band 15, window bottom, code 127, on 'timestep too small' at node vbn at the initial time point.
Run g, with units 5% shorter, did not meet it, but the final design met it again in the CPU run
below.

## Figures
Run g, hand deck build/char/tr.sh, schematic: ss -40 C 2026-12-22 20:44..20:48 UTC, ss 125 C
20:48..20:56 UTC. Today's ring is measured in the same deck and transients. Its figures differ
from the osc bench (9.3376 GHz at band 0, window top, ss -40 C) because the deck carries no
prescaler and no loop filter on vctrl.

| corner, band, window end | today (GHz) | code 64 (GHz) | code 64 vs today | code 0 | code 127 | step 63 to 64 |
|---|---|---|---|---|---|---|
| ss -40 C, 0, top | 9.5336 | 9.5085 | -0.26% | -23.8% | +22.1% | +0.47% |
| ss -40 C, 0, bottom | 7.2818 | 7.2892 | +0.10% | -25.4% | +24.7% | |
| ss -40 C, 15, top | 2.1759 | 2.1368 | -1.79% | -26.3% | +25.6% | |
| ss -40 C, 15, bottom | 1.6418 | 1.6295 | -0.75% | -27.1% | +27.2% | +0.13% |
| ss 125 C, 0, top | 8.4203 | 8.3532 | -0.80% | -24.5% | +22.4% | +0.69% |
| ss 125 C, 0, bottom | 6.1896 | 6.1490 | -0.66% | not measured | +25.5% | |
| ss 125 C, 15, top | 1.9409 | 1.9010 | -2.06% | -26.7% | +26.1% | |
| ss 125 C, 15, bottom | 1.4033 | 1.3897 | -0.97% | -27.5% | +27.6% | +0.30% |

Code 0 and code 127 are given against code 64. At ss 125 C, band 0, window bottom, code 0 did
not reach its sixth rise within the deck's 1.3 ns, so its f and Kvco/f were not measured.

At ff -40 C (run g, 2026-12-22 21:00..21:06 UTC, 454 CPU s, the deck's window for band 0,
window bottom, widened to 1.6 ns) both points at the window top with code 64 stopped at their
initial time point at node vbn, so code 64 and today's ring at the top, the step at band 0 and
Kvco/f against code 64 are missing there. What ran:

| band, window end | today (GHz) | code 64 (GHz) | code 64 vs today | code 0 | code 127 | step 63 to 64 |
|---|---|---|---|---|---|---|
| 0, bottom | 13.9036 | 13.5283 | -2.70% | -24.9% | +24.2% | |
| 15, bottom | 3.6826 | 3.6185 | -1.74% | -27.2% | +27.5% | -0.08% |

The fine ratio (fhi - flo)/(fhi + flo) at ff -40 C falls from 0.1563 at code 0 to 0.1238 at
code 127 at band 0 (0.1425 to 0.1217 at ss -40 C), and from 0.1485 to 0.1337 at band 15.


Kvco/f, taken as (fhi - flo)/(fhi + flo) of a band, same runs:

| corner, band | today | code 64 | code 0 vs code 64 | code 127 vs code 64 |
|---|---|---|---|---|
| ss -40 C, 0 | 0.1339 | 0.1321 | +7.9% | -7.9% |
| ss -40 C, 15 | 0.1399 | 0.1347 | +4.4% | -4.6% |
| ss 125 C, 0 | 0.1527 | 0.1520 | not measured | -7.9% |
| ss 125 C, 15 | 0.1608 | 0.1554 | +3.6% | -3.9% |

The first attempt moved Kvco/f by -16.6..+21.5% at ss -40 C, so the slices cut the spread at
band 0 by more than half and bring band 15 within 5%.

The cost was read on the same deck cut to code 64 at the four points, with today's ring
unpowered beside it (ss -40 C, schematic, 2026-12-22 20:56..20:59 UTC): 89.0 CPU s with the
trimmed ring against 23.0 s with today's ring (the same deck with today's vco and ring_stage).
The trimmed ring's first point stopped at its initial time point (below), so the three
transients that ran cost about 5 times as much as today's. The whole run g deck cost 248 CPU s
at ss -40 C and 349 s at ss 125 C. Today's ring alone in the cut deck read 9.4929, 7.2503,
2.1737 and 1.6402 GHz (band 0 top and bottom, band 15 top and bottom), within 0.5% of its
figures beside the trimmed ring.

## What is open
- Kvco/f moves by 7.9% at band 0 against 5%. Every current of a slice scales with its share, so
  the rest must come from the load that does not scale: Cfix, the bank's off part, the buffer
  inputs and wires, and the off slices' drains. Band 0, where this load is the largest part,
  moves most. Switching part of Cfix with each slice would test this. It was not tried.
- Step 63 to 64 is +0.69% at ss 125 C, band 0, window top, over the 0.5%, and -0.08% at ff
  -40 C, band 15, window bottom, below zero. The long-fin units lose more current than the 40n
  slices when hot and gain more at ff, so one set of unit lengths does not hold the step at
  every corner with this margin.
- Code 64 is 1.79% (ss -40 C) and 2.06% (ss 125 C) below today's ring at band 15, window top,
  and 1.74..2.70% below it at ff -40 C at the window bottom, over the 1%. Cfix was set at
  ss -40 C, band 0 only, and the cause of the rest was not isolated.
- Run f, the code-64 CPU run and two points of the ff run stopped at the initial time point on
  'timestep too small' at node vbn, and the cause was not found. The osc bench starts its
  transients from held nodes and may not meet this, but it was not run with this stage.
- The device count rose to 71 a stage (63 in the first attempt), and a ring transient costs
  about 5 times today's (the first attempt's osc bench: 4.4 times).
- Not run: the other corners and the missing ff points, the osc bench (its deck and the other
  benches on this branch still instantiate vco without ft0..ft6), the DC sweep of every code,
  the tuning and ring_bias benches.
