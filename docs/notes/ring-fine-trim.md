# ring: fine trim of the stage current, first attempt (not in the tree)

This is the first of the trim's recorded attempts. It missed its targets and made every ring
bench about 4.4 times as costly, so ring_stage stays as it was and the work stands on the branch
h-ring; signoff/pending `fine-trim` holds the figures below.

## Design
The fine trim scales the stage's current-setting devices by a 7-bit code ft6..ft0, the same in
all three stages. Bit k adds 2^k units in parallel with each of the five current-setting devices
(vctrl-, vbn- and vbp-gated, and the two floors), each unit on its device's own gate. Code 64
(ft6 alone) is meant to be today's stage, code 0 the slowest and 127 the fastest.

- A 40n fin is 1.1% of an 88-fin device, too coarse for a 0.3% step. The unit is therefore one
  long fin: 140 nm on vctrl, 180 nm on vbn, 200 nm on the nmos floor, four fins of 140 nm on vbp
  and one of 100 nm on the pmos floor, each about 0.35% of its device at ss -40 C.
- Every bit is built of the same unit, so the bits are binary by construction and the major
  transitions need no special sizing. The long unit's current does not follow the 40n device
  exactly over vctrl (its share is 0.37 to 0.54 of a 40n fin from 0.15 to 0.65 V at ss -40 C, for
  120 nm), which moves the reach and Kvco/f but not the binary ratios.
- One switch a side and bit, between sn (or sp) and the units' drains, one fin a unit. The
  floor units are gated by the bit (nmos) or its complement (pmos). The complement's inverter is
  one fin for bits 0 to 2 and grows with the bit from bit 3.
- ring_bias is unchanged. Its replica sets vbp for the per-fin current of code 64's stage, and
  the vbp-side units scale with the nmos side, so pull-up and pull-down stay matched at every
  code.

The trim adds 63 devices to each stage (nine a bit). The base devices are Nsn 65, Nsb 65, Nfn 61,
Nsp 260 and Nfp 82 fins.

## Sizing runs
Stage DC currents first (one stage with ring_bias, source and sink at mid-swing, codes 0, 63, 64,
127 against today's stage, hand deck build/char/dcstage.sh), then both rings side by side in one
transient (build/char/tr.sh), ss -40 C, schematic, 2026-12-22 18:36..19:31 UTC. Two failures met
on the way have their own notes (ring-trim-switch-load.md, ring-trim-inverter.md).

## Figures
osc bench, ss -40 C, schematic, 2026-12-22 19:44..20:14 UTC (`signoff sim ... osc --corner ss
--at temp=-40`). The run stopped at signoff's 30-minute limit in its 45th transient, so the
table, the Kvco point and eight of the ten trim transients were read from its log, and the DC
sweep of every code did not run. Today's ring is the osc bench of 06fedc6 at the same corner
(18:29..18:36 UTC).

| band, window end | today (GHz) | code 64 (GHz) | code 64 vs today | code 0 | code 127 |
|---|---|---|---|---|---|
| 0, top | 9.3376 | 9.2717 | -0.70% | -19.7% | +15.7% |
| 0, bottom | 7.1229 | 7.1887 | +0.92% | -24.1% | +20.7% |
| 15, top | 2.1740 | 2.1237 | -2.31% | -19.4% | +15.6% |
| 15, bottom | 1.6403 | 1.6150 | -1.54% | -23.2% | not run |

- Step 63 to 64 at band 0, window top: +0.27%. The hand decks gave 0.28% there and 0.33% at band
  15, window bottom (19:27..19:31 UTC).
- Range rows at code 64 still met at this point: fmin 1.615 GHz, fmax 9.272 GHz, band overlap
  32.6% (38.7% before), fine ratio 1.29 (1.31 before).
- Kvco/f, taken as (fhi - flo)/(fhi + flo) of a band, against code 64's: band 0 +21.5% at code 0
  and -16.6% at code 127, band 15 +17.4% at code 0.
- osc bench CPU at ss -40 C: 409 s before, 1799 s for 43 of its 45 transients after.

## What is open
- Reach up is +15.6..+15.7% at the window top against 21%. The f of this lightly starved ring
  follows the starving current with an exponent of about 0.7 at the window top and about 1 at the
  bottom, and the step limit at code 0 (0.5% of f with exponent 1) caps the unit at about 0.38%
  of the current, which gives at most about +24% of current at code 127.
- Kvco/f is not held (up to 21% against 5%) for the same reason: the core inverter and the fixed
  capacitance do not scale with the code, so the fine ratio of a band falls as the code rises.
  A trim that holds Kvco/f must scale the core with the starving devices, for example whole
  stage slices (core, starving devices and floors) switched together. That is a new design and
  was not tried.
- Code 64 is 0.7..2.3% from today's ring at ss -40 C (band 15 top the furthest), over the 1%.
- The cost: every ring bench slows with the added 189 devices (the osc bench about 4.4 times).
- Not run: the other five corner and temperature pairs, the DC sweep of every code on the osc
  bench (the figures ftrim_step_max and ftrim_step_min come from it), the tuning bench.
