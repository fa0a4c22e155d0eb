# ------------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets of gincr
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)

.PHONY: all seq test signoff convert ci clean

all: seq

# ------------------------------------------------------------------------------
# Sequencer for d_cosim (Verilator through ngspice vlnggen)
# ------------------------------------------------------------------------------
seq: build/seq/gincr_seq_wrap.so

build/seq/gincr_seq_wrap.so: rtl/gincr_seq_wrap.v rtl/gincr_seq.sv
	rm -rf build/seq && mkdir -p build/seq
	cd build/seq && ngspice vlnggen ../../rtl/gincr_seq_wrap.v ../../rtl/gincr_seq.sv

# ------------------------------------------------------------------------------
# Tests of the measurement scripts and the sequencer
# ------------------------------------------------------------------------------
test: seq
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: seq
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; echo "--- signoff/pending"; cat signoff/pending; exit $$status

ci: test signoff

clean:
	rm -rf build
