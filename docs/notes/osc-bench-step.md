# osc: a 75th of the period a step (the tuning table bench's CPU)

The osc bench (bench/osc.sp: 16 bands at both window ends, both temperature ends, every corner;
rows range_low, range_high, band_overlap) ran each transient with a maximum step of a 150th of
the period, at most 1 ps. The deck runs at six corner and temperature pairs in the sign-off and
six more under fault 3 (bank_bit3_1x), and CI's budget (design review P5, issue 22) is short, so
the step was taken up to a 75th of the period, at most 2 ps: 1.5 times the 50 steps a period that
trap needs here (docs/notes/measure-ring-step.md). The long form stays: `make osc-long CORNER=C`
(`--at osc_spp=150 --at osc_tcap=1e-12`).

## Runs (schematic, ss -40 C, 2026-12-23, this machine shared with other runs)

| form | command | CPU s (user) |
|---|---|---|
| long, before the change | `signoff sim signoff/balro.toml osc --corner ss --at temp=-40` on 1156c4c | 281 |
| 75th, at most 2 ps | the same on a copy with the new step | 210 |
| 75th, at most 10 ps | the same, cap 10 ps | 136, failed |
| short (the deck as committed) | `signoff sim signoff/balro.toml osc --corner ss --at temp=-40` | 309 |
| long (the deck as committed) | the same with `--at osc_spp=150 --at osc_tcap=1e-12` | 434 |

The last two ran side by side under a heavier load than the first two; each pair ran together.
The committed deck reads, digit for digit, what the copy with the new step read, and its long form
reads what the deck before the change read, digit for digit (42 figures each).

Short against long (the same 42 figures): every band frequency within 0.13% (band 0's top
9.3284 against 9.3376 GHz, the largest; the step reads slow as 3.8*(step*f)^2), fmin 1.64027
against 1.64034 GHz, band_overlap 38.75 against 38.66%, duty errors within 0.001 points, Kvco at
7 GHz 7.7785 against 7.7786 GHz/V, power equal to 0.001%. The rows' margins are 2.4 GHz (range_low),
2.3 GHz (range_high) and 18.7 points (band_overlap).

## What failed
A cap of 10 ps (a 75th of the period everywhere) ran in 136 s but lost bands 9 to 15 at the window
bottom: their frequencies read 0 (a measure on too few rising edges within the stop time) and
band_overlap came out -100. The slow bands need the 2 ps cap, which is what the committed deck has.
