# meas: settling time across a sign change of the phase error

**Seen.** First run of `make -C meas test`: the case "pe ringing decay settle_ns" (phase error
e_k = 100 ps * (-0.7)^k, one comparison every 4 ns) gave settle_ns = 24.353, where the test
expected 26.0 ns.

**Cause.** The test was wrong, not the tool. `balro_meas pe` puts the settling instant where the
straight line between the last comparison outside the band (10% of the initial error, taken from
the settled value) and the next comparison meets the band's edge. From k = 6 (+11.77 ps) to k = 7
(-8.24 ps) that line crosses the whole band and leaves it at k = 6 + 1.77/20 = 6.088, i.e.
24.353 ns. The 26 ns figure was the crossing of the envelope 100*0.7^k, which is only what you get
when the error keeps one sign.

**Fix.** The definition stays as it is. The model and the transistor run both go through this
tool, so the two settling times it compares (the 20% agreement row) are measured the same way.
The test now expects 4*(6 + (u6 - 10)/(u6 + u7)) ns for the ringing case. A second case, a
one-sign decay 100*0.7^k, expects 26.0 ns. A reader comparing settle_ns with a hand figure from
a ringing response should expect a difference of up to one reference period.

Repeat: give `meas/tests/test_meas.cpp` the old expectation of 26.0 for the ringing case, then
run `make -C meas test`.
