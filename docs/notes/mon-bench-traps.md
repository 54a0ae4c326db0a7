# mon benches (elsamp, gray): deck traps met while writing them

## Seen
1. `signoff sim signoff/balro.toml elsamp --corner tt` stopped with "parameter value out of range
   or the wrong type: vsf sfb 0 pwl(": the PWL's first point stood on a line of its own without
   the `+` continuation mark, so ngspice took it as a new element line.
2. The next run printed offsets 10, 5, 5, 0, ... for the 13 cycles and "upper limit 7 should be
   6": `compose offs values 100 -20 20 ...` reads `100 -20` as one expression (80), so the
   vector was 7 long.
3. A probe deck that includes blocks/el_sampler.sp directly failed with "Syntax error: letter
   [$]": a `$` comment on a `.param` line inside a subcircuit reaches numparam (signoff strips the
   comments from the netlist it writes, so signoff runs did not see it).

## Fix
1. The first PWL point is on the `pwl(` line.
2. Negative values in parentheses: `compose offs values 100 (-20) 20 (-10) ...`.
3. Comments on `.param` lines moved to a `*` line above, in both block files.
