# ------------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets of gincr
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)

.PHONY: all seq test covering signoff convert convert64 ci clean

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
# Block benches that no locked row reads, at the three corners
# ------------------------------------------------------------------------------
COVERING := quant int2_settle comp clkgen

covering: seq
	@for bench in $(COVERING); do \
	  $(SIGNOFF) sim signoff/gincr.toml $$bench --corner tt,ss_cold,ff_hot || exit 1; \
	done

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: seq
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; echo "--- signoff/pending"; cat signoff/pending; exit $$status

ci: test covering signoff

# ------------------------------------------------------------------------------
# Whole conversions outside CI
# ------------------------------------------------------------------------------
# The conversion benches are bounded at 10 minutes for CI. These targets run a
# copy of the configuration with an 8-hour bound, written under build/.
build/long/gincr.toml: signoff/gincr.toml
	mkdir -p build/long
	sed 's/^minutes = 10$$/minutes = 480/' $< > $@

convert: seq build/long/gincr.toml
	$(SIGNOFF) sim build/long/gincr.toml convert256 --corner tt

convert64: seq build/long/gincr.toml
	$(SIGNOFF) sim build/long/gincr.toml convert64 --corner tt

clean:
	rm -rf build
