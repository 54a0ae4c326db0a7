# monfe bench: the two transient steps that stopped its decks

## Seen
1. Count deck (bench/monfe, count_deck) at trap 3.2 ps, tt: `signoff sim build/monfe/balro.toml
   monfe --corner tt` (2026-12-21 04:19 UTC, the ring before the 04:22 change) stopped at
   0.83 ns, 'timestep too small ... trouble with node "xvco.vbp"', while the ring started.
2. Sign deck (sign_deck) with `tran 1p STOP 0 10p` (steps up to 10 ps, finer only where the
   truncation error asks), tt, `MONFE_ONLY=sign signoff sim build/monfe/balro.toml monfe
   --corner tt` (04:50 UTC): the skew run stopped at 2.03 ns, 'trouble with node "ref"'.

## Cause
1. The ring at band 0, window top runs near 12.7 GHz at tt (78 ps a period): 3.2 ps is 24
   steps a period, and its start from the held operating point is the stiffest part of the run.
2. The reference net (the generator's inverter into ref_buffer and the logic's clock buffer)
   rang under trap once the step could grow between edges, as design review L14 describes.

## Fix
1. The model bench's step (bench/measure.sh, RING_STEP): 2.8 ps at tt and ss, 2.0 ps at ff.
2. Steps of at most 1 ps in the sign decks (they are short: 11 ns and 21 ns).
