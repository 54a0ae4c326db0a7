# Balro: build, tests and the make targets of the specification.
# Run from the project root. Sign-off itself is the machine's `signoff` command.
#   make all                  balro_meas, the d_cosim logic library, the model and the logic bench
#   make test                 the tests: balro_meas and the model against cases of known answer,
#                             the logic's lint (Verilator -Wall) and the plot scripts
#   make plots                the datasheet's plots from earlier runs (bench/plots.mk, gnuplot)
#   make loop CORNER=tt N=28  the whole loop on transistors for 48 reference cycles or more
#                             (bench loop; 5 to 7 minutes alone; BALRO_CYCLES=110 shows the lock flag)
#   make blocks CORNER=ff     the block measurements of the model bench at that corner, written
#                             as the model's parameter file build/params/params_ff.txt
#   make model CORNER=ff      the model on that file (after make blocks at the same corner)
#   make ramp CORNER=ss       the model's temperature ramp (design review M2) on the committed
#                             parameter file tests/cases/params_ss.txt (ss and ff)
#   make signoff              the project's sign-off, whole (what CI runs)
#   make model-long CORNER=C  the model bench with its ring table in the long form (the short
#                             form's reference, docs/notes/model-bench-cost.md)
#   make pfdcp-long CORNER=C  the detector and pump bench in its long form
#                             (docs/notes/pfdcp-bench-cost.md)
#   make osc-long CORNER=C    the tuning table bench with a 150th of the period and at most 1 ps
#                             a step, at both temperature ends (docs/notes/osc-bench-step.md)
#   make loop-measured CORNER=C  the loop bench with its calibration's block measurements run
#                             in the bench, not taken from tests/cases (docs/notes/loop-committed-params.md)
#   make model-measured CORNER=C  the model bench with its ring group (ring table, settle, input
#                             charge, divider delay) run in the bench, not taken from tests/cases
#                             (docs/notes/model-ring-group-committed.md)
SHELL := /bin/bash
CORNER ?= tt
N ?= 28
CONFIG := signoff/balro.toml
export TMPDIR ?= /tmp

.PHONY: all test meas cosim loop loop-measured model-measured model ramp model-long pfdcp-long osc-long mismatch-test signoff clean

all: meas cosim model-build

# after `all` (its first target is `plots`)
include bench/plots.mk

include rtl/rtl.mk
include model/model.mk
include bench/blocks.mk
include bench/margins.mk
include flow/flow.mk

meas:
	$(MAKE) -C meas

# The README's test command: C++ measurement tests, the model's tests, the logic's lint and the
# plot scripts.
test: meas model-build
	$(MAKE) -C meas test
	$(MAKE) model-test
	$(MAKE) rtl-lint
	$(MAKE) margins-test
	$(MAKE) mismatch-test
	$(MAKE) plots-test

# bench/mismatch.awk on two decks of known answer: five transistors drawn (two instances of a
# subcircuit copied apart), and a transistor of a model with no mismatch refused by name.
mismatch-test:
	@mkdir -p build/mismatch_test
	@ok=0; bad=0; \
	if awk -v seed=1 -v sig2=0.015 -v tag=build/mismatch_test/lvt -f bench/mismatch.awk tests/cases/mismatch_lvt.sp \
	   && [ "$$(wc -l < build/mismatch_test/lvt.draws)" = 5 ]; then ok=$$((ok + 1)); \
	else bad=$$((bad + 1)); echo "FAIL mismatch_lvt.sp: not five draws"; fi; \
	if awk -v seed=1 -v sig2=0.015 -v tag=build/mismatch_test/nokit -f bench/mismatch.awk tests/cases/mismatch_nokit.sp \
	   2> build/mismatch_test/nokit.err; then bad=$$((bad + 1)); echo "FAIL mismatch_nokit.sp: accepted"; \
	elif grep -q "model nokit_nmos" build/mismatch_test/nokit.err; then ok=$$((ok + 1)); \
	else bad=$$((bad + 1)); echo "FAIL mismatch_nokit.sp: refused without naming the model"; fi; \
	echo "mismatch-test: $$ok passed, $$bad failed"; [ $$bad = 0 ]

# The whole loop on transistors at one corner, with the logic co-simulated (bench loop).
loop: all
	BALRO_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER)

# The model on the parameter file that `make blocks CORNER=...` wrote.
model: model-build
	@test -f build/params/params_$(CORNER).txt || { \
	  echo "make model: no build/params/params_$(CORNER).txt (run make blocks CORNER=$(CORNER) first)" >&2; exit 1; }
	build/model/balro_model figures --params build/params/params_$(CORNER).txt

# The temperature ramp on the committed parameter file of the corner (make blocks writes the ring
# table at both temperature ends); the sign-off's model bench leaves it out while it gates no row.
ramp: model-build
	build/model/balro_model ramp --params tests/cases/params_$(CORNER).txt --rate-c-per-ms 100

# The long forms of shortened measurements, the references of their notes.
model-long: all
	BALRO_MODEL_LONG=1 signoff sim $(CONFIG) model --corner $(CORNER)

pfdcp-long: all
	BALRO_PFDCP_LONG=1 signoff sim $(CONFIG) pfdcp --corner $(CORNER)

osc-long: all
	signoff sim $(CONFIG) osc --corner $(CORNER) --at osc_spp=150 --at osc_tcap=1e-12

loop-measured: all
	BALRO_LOOP_MEASURE=1 BALRO_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER)

model-measured: all
	BALRO_MODEL_MEASURE=1 signoff sim $(CONFIG) model --corner $(CORNER)

# The project's sign-off: only a last line SIGNOFF PASS is signed off.
signoff: all
	signoff run $(CONFIG) -j 8

clean:
	rm -rf build
