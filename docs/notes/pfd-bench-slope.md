# pfd bench: a slope of 61 uA from a parsing trap

## Seen
First `signoff sim signoff/balro.toml pfd --corner tt`: the charges per cycle were right
(-0.883 fC at -20 ps, +0.887 fC at +20 ps, i.e. 44 uA) but the bench printed
pfd_slope_ua = 61.1 and the dead-zone lines failed with "no function as sgn".

## Cause
`compose qs values $qm20 $qm10 ...` with negative values: ngspice reads "-0.88 -0.45 -0.23 ..."
as one expression (a subtraction), so the vector was shorter and shifted. In .control,
`sgn()` does not exist, and `<`, `>` are redirections, not comparisons.

## Fix
Each element in parentheses (`compose qs values ($qm20) ($qm10) ...`), comparisons written as
`lt`, `gt`, `le`, `ne`, and the sign handled by an `if`. The next run printed 46.7 uA, which
matches the charges.
