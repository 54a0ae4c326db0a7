# Logic bench: the trim's tolerance assumed a large Kvco count

Seen: `signoff sim signoff/balro.toml logic` (2026-12-21 06:16 UTC) on the parameter files measured
with the two-nmos ring (tests/cases/params_{tt,ss,ff}.txt of that day, 05:13 UTC model bench runs):
case cold_start_tt_n16 failed, trim 14 against "expected 13.30 rounded"; every other case passed.

Cause: the bench allowed +-0.2 in x = K P / dK - 8 for the count's quantisation, a figure worked
out for dK near 200 pulses. dK is two 128-cycle counts, each +-1 pulse, so x + 8 is known to
+-2 / dK of itself. At N = 16 in band 9 of the new ring dK is about 96 pulses: +-0.44 in x, and
13.30 + 0.44 rounds to 14. The logic counted right; the bench's bound was too tight for small
counts.

Fix: model/logic_bench.cpp computes the bound from the table's own dK at that band and N
(expected_dk) and prints it beside the expected trim. The same run then gives 25 cases, 0 failures
(the bounds are +-0.23..0.44 over the six cold starts).
