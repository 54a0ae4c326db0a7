# el_sampler: el stuck at 0, capture clock of the wrong polarity

## Seen
First el_sampler (arbiter, filter, symmetric AND of ref and fb, then four inverters to the
capture flop's ck), at tt: `signoff sim signoff/balro.toml elsamp --corner tt` read el at about
0 V after every cycle, fb early or late. A probe deck (the signoff header, the kit INVx2 and
blocks/el_sampler.sp; fb 20 ps early in cycle 0 and 20 ps late in cycle 1, `tran 0.5p 8n`)
showed the arbiter right (y low and gf = 0.70 V when fb came first) but ck falling, not rising,
about 20 ps after both inputs were high.

## Cause
NAND then an even number of inverters: ck had the NAND's polarity. It idled high (master closed)
and fell when both inputs were high, so the slave never passed the grant, and the flop's edge came
at the falling edges, when the arbiter re-grants the later input.

## Fix
Five inverters after the NAND (ck = AND(ref, fb) delayed by ~50 ps; ckb one stage before it):
ck idles low with the master following gf, and rises once the arbiter has resolved. Same command
then: sign_errors = 0, el_offset_ps = -0.254 at tt.
