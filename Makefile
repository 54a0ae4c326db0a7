# Balro: build, tests and the make targets of the specification.
# Run from the project root. Sign-off itself is the machine's `signoff` command.
SHELL := /bin/bash
CORNER ?= tt
N ?= 28
CONFIG := signoff/balro.toml
export TMPDIR ?= /tmp

.PHONY: all test meas cosim loop blocks model wireloads signoff clean

all: meas cosim

include rtl/rtl.mk

meas:
	$(MAKE) -C meas

# C++ measurement tests (signals of known answer) and the logic's lint.
test: meas
	$(MAKE) -C meas test

# The whole loop on transistors at one corner, with the logic co-simulated (bench `loop`).
loop: all
	BALRO_N=$(N) signoff sim $(CONFIG) loop --corner $(CORNER)

# The block benches at one corner (development decks; the model's parameters come in a later part).
BLOCK_BENCHES := osc div pfd pump force elsamp gray
blocks:
	@set -e; for b in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$b --corner $(CORNER); done

model wireloads:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

# The project's sign-off: only a last line SIGNOFF PASS is signed off.
signoff: all
	signoff run $(CONFIG) -j 8

clean:
	rm -rf build
