# Balro: build, tests and the make targets of the specification.
# Run from the project root. Sign-off itself is the machine's `signoff` command.
#   make all                  balro_meas, the d_cosim logic library, the model and the logic bench
#   make test                 the tests: balro_meas and the model against cases of known answer,
#                             and the logic's lint (Verilator -Wall)
#   make loop CORNER=tt N=28  the whole loop on transistors for 48 reference cycles or more
#                             (bench loop; 6 to 11 minutes; BALRO_CYCLES=110 shows the lock flag)
#   make blocks CORNER=ff     the block measurements of the model bench at that corner, written
#                             as the model's parameter file build/params/params_ff.txt
#   make model CORNER=ff      the model on that file (after make blocks at the same corner)
#   make signoff              the project's sign-off, whole (what CI runs)
#   make model-long CORNER=C  the model bench with its ring table in the long form (the short
#                             form's reference, docs/notes/model-bench-cost.md)
SHELL := /bin/bash
CORNER ?= tt
N ?= 28
CONFIG := signoff/balro.toml
export TMPDIR ?= /tmp

.PHONY: all test meas cosim loop model model-long signoff clean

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

# The README's test command: C++ measurement tests, the model's tests and the logic's lint.
test: meas model-build
	$(MAKE) -C meas test
	$(MAKE) model-test
	$(MAKE) rtl-lint
	$(MAKE) margins-test

# The whole loop on transistors at one corner, with the logic co-simulated (bench loop).
loop: all
	BALRO_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER)

# The model on the parameter file that `make blocks CORNER=...` wrote.
model: model-build
	@test -f build/params/params_$(CORNER).txt || { \
	  echo "make model: no build/params/params_$(CORNER).txt (run make blocks CORNER=$(CORNER) first)" >&2; exit 1; }
	build/model/balro_model figures --params build/params/params_$(CORNER).txt

# The long forms of shortened measurements, the references of their notes.
model-long: all
	BALRO_MODEL_LONG=1 signoff sim $(CONFIG) model --corner $(CORNER)

# The project's sign-off: only a last line SIGNOFF PASS is signed off.
signoff: all
	signoff run $(CONFIG) -j 8

clean:
	rm -rf build
