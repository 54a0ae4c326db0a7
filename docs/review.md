# Design review: findings and the tests or runs that show them

The plan's review (findings R1 to R15, in the design review of the plan) and a second review of the
plan (cases S1 to S4) each name a failing case and a fix. This table names, for each, the test or
run of this project that shows it and its state. States: **shown** (the named test or run exists
and passed, figure and run given), **partly** (a part is shown, the rest is named), **planned**
(the part that shows it is not built yet; it stands in signoff/pending), **open** (built, and
the run shows a miss; listed in signoff/pending or below).

Figures here come from schematic runs unless marked; each names the command that made it.

| id | finding (short) | test or run | state |
|---|---|---|---|
