# ------------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets of gincr
# ------------------------------------------------------------------------------
PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)

.PHONY: all seq test covering signoff speed study stops crossed convert ci clean layout netlist layout-png model-plots flow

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
COVERING := quant int2_settle comp comp_hyst clkgen

covering: seq netlist
	@for bench in $(COVERING); do \
	  $(SIGNOFF) sim signoff/gincr.toml $$bench --corner tt,ss_cold,ff_hot || exit 1; \
	done

# ------------------------------------------------------------------------------
# Layout of the first integrator (Magic with the kit's generators)
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/gincr_int1.gds

# The layout fault builds with make layout, so the extraction, which refuses
# a layout that does not match, is a target of its own.
netlist: build/layout/gincr_int1_sim.spice

build/layout/gincr_int1.gds: $(wildcard layout/*.tcl) layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gincr_int1.tcl > magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# The converter benches simulate the extraction with the fingers of each device
# merged and the couplings between logic nets taken to ground.
build/layout/gincr_int1_sim.spice: build/layout/gincr_int1.gds layout/extreduce.py
	rm -f build/extracted/gincr_int1.spice
	$(SIGNOFF) extract signoff/gincr_int1.toml gincr_int1
	$(PYTHON) layout/extreduce.py build/extracted/gincr_int1.spice $@

layout-png: build/layout/gincr_int1.gds
	$(PYTHON_EXE) doc/layout_png.py $< doc/gincr_int1_layout.png

# Datasheet plots from the model bench at tt (needs matplotlib)
model-plots: seq netlist
	rm -rf build/model_tt
	$(SIGNOFF) sim signoff/gincr.toml model --corner tt --out build/model_tt
	$(PYTHON) doc/model_plots.py build/model_tt/spec/model/tt doc

# ------------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow (results in build/flow)
# ------------------------------------------------------------------------------
flow:
	bash flow/flow.sh

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
# The configurations run side by side, each into its own log, which is
# printed once all have ended.
SIGNOFF_CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

signoff: seq layout netlist
	@mkdir -p build/ci; status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status ) & \
	done; wait; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "--- signoff run $$config"; cat build/ci/$$name.log; \
	  [ "$$(cat build/ci/$$name.status)" = 0 ] || status=1; \
	done; echo "--- signoff/pending"; cat signoff/pending; exit $$status

# The block benches of covering run beside the sign-off, which the whole
# converter's N = 256 conversion makes the longest step.
ci: test
	@$(MAKE) --no-print-directory -j2 covering signoff

# ------------------------------------------------------------------------------
# Benchmarks and long runs outside CI
# ------------------------------------------------------------------------------
# A copy of the configuration under build/ carries the benches that CI never
# runs: the simulation-speed benchmark of the whole converter.
build/bench/gincr.toml: signoff/gincr.toml
	mkdir -p build/bench
	cp $< $@
	printf '\n[[bench]]\nname    = "speed"\ncommand = "python3 benches/speed.py"\ncell    = [%s]\nminutes = 60\n' \
	  "$$(sed -n 's/^cell *= *\[\(.*\)\]$$/\1/p' $< | head -n 1)" >> $@

speed: seq layout netlist build/bench/gincr.toml
	$(SIGNOFF) sim build/bench/gincr.toml speed --corner tt

# Convergence study of the converter decks' settings: convert64 at tt with the
# decks' settings and with the reference settings, side by side
build/study/gincr.toml: signoff/gincr.toml
	mkdir -p build/study
	cp $< $@
	printf '\n[[bench]]\nname       = "convert64_reference"\ncommand    = "python3 benches/convert.py 64 reference"\nas_printed = ["error_mv", "model_diff_mv"]\ncell       = [%s]\nminutes    = 240\n' \
	  "$$(sed -n 's/^cell *= *\[\(.*\)\]$$/\1/p' $< | head -n 1)" >> $@

study: seq layout netlist build/study/gincr.toml
	@( $(SIGNOFF) sim build/study/gincr.toml convert64 --corner tt --out build/study/deck > build/study/deck.log 2>&1 & \
	  $(SIGNOFF) sim build/study/gincr.toml convert64_reference --corner tt --out build/study/reference > build/study/reference.log 2>&1 & \
	  wait ); cat build/study/deck.log build/study/reference.log

# Timestep stops of the clock generator, summing network, quantizer and bias
# over 300 cycles and four seeds at ff_hot, under the converter decks'
# simulator settings (STOPS_SETTINGS=deck) or the reference ones
STOPS_SETTINGS ?= deck
STOPS_CELLS    := "gincr_sum", "gincr_comp", "gincr_ladder", "gincr_clkgen", "gincr_bias"

stops: seq layout netlist signoff/gincr.toml
	mkdir -p build/stops
	cp signoff/gincr.toml build/stops/gincr.toml
	printf '\n[[bench]]\nname    = "stops"\ncommand = "python3 benches/stops.py %s"\ncell    = [%s]\nminutes = 360\n' \
	  '$(STOPS_SETTINGS)' '$(STOPS_CELLS)' >> build/stops/gincr.toml
	$(SIGNOFF) sim build/stops/gincr.toml stops --corner ff_hot

# Each block's shortest benches at the crossed corners, results in build/crossed.log
CROSSED         := bias_start clkgen comp quant int1_loop int1_settle int2_loop int2_settle
CROSSED_CORNERS := ss_0c_1v32,ss_70c_1v08,ff_70c_1v08,ff_0c_1v32,ss_cold_bcs,ff_hot_wcs

build/crossed/gincr.toml: signoff/gincr.toml benches/crossed_corners.toml
	mkdir -p build/crossed
	cat $^ > $@

crossed: seq layout netlist build/crossed/gincr.toml
	@rm -f build/crossed.log; status=0; for bench in $(CROSSED); do \
	  $(SIGNOFF) sim build/crossed/gincr.toml $$bench --corner $(CROSSED_CORNERS) >> build/crossed.log 2>&1 || status=1; \
	done; cat build/crossed.log; exit $$status

# Three conversions at tt, N = 64 unless asked for N = 256 (make convert N=256).
# A run on a loaded machine can outlast the bounds that CI sets, so these run
# from a copy of the configuration with 4-hour bounds.
N ?= 64

build/long/gincr.toml: signoff/gincr.toml
	mkdir -p build/long
	sed 's/^minutes\( *\)= .*$$/minutes\1= 240/' $< > $@

convert: seq layout netlist build/long/gincr.toml
	$(SIGNOFF) sim build/long/gincr.toml convert$(N) --corner tt

clean:
	rm -rf build
