CORNER ?= tt
FREF ?= 100
PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist loop loop-steps record-loop-steps loop-full record-loop-full lock-slopes trim model logic bench test clean ring-gds gds record datasheet sw sw-test bringup crossing flow

all: netlist

# ALLOCATOR
# ngspice and OpenROAD spend much of their time in malloc and free, and with jemalloc preloaded the same decks
# and routes give identical results in 10 to 40% less CPU time. Without the library the C library's allocator
# is kept.
JEMALLOC := $(wildcard /usr/lib/x86_64-linux-gnu/libjemalloc.so.2)
ifneq ($(JEMALLOC),)
export LD_PRELOAD := $(strip $(JEMALLOC) $(filter-out $(JEMALLOC),$(LD_PRELOAD)))
endif

# PYTHON ENVIRONMENT
$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >/dev/null
	@grep -qi '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@" >&2; rm -f $@; exit 1; }

# RING LAYOUT
# Magic's extraction is reduced to the schematic's device count (scripts/reduce_extracted.py), which both
# configurations simulate; the loop then runs on it.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/ring/ring.gds: layout/ring.tcl
	@mkdir -p build/ring
	cd build/ring && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ring.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

build/extracted/magic/ring.spice: build/ring/ring.gds build/netlist/ring.spice
	signoff extract signoff/ring.toml -D reduced= --out build/signoff/ring.extract --to build/extracted/magic ring

build/extracted/ring_reduced.spice: build/extracted/magic/ring.spice scripts/reduce_extracted.py
	python3 scripts/reduce_extracted.py $< --output $@

# OTHER DRAWN BLOCKS
# Each block's script writes its GDS in a folder of its own. signoff extract matches it with the schematic, and
# the extraction is reduced to the schematic's device count as the ring's is.
BLOCKS := cp_slice ugb sc_filter nonoverlap
BLOCK_GDS := $(addprefix build/gds/,$(addsuffix .gds,$(BLOCKS)))
BLOCK_EXTRACTED := $(addprefix build/extracted/,$(addsuffix _reduced.spice,$(BLOCKS)))

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds/$*
	cd build/gds/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null
	@test -s build/gds/$*/$*.gds || { echo "magic wrote no $*.gds" >&2; exit 1; }
	cp build/gds/$*/$*.gds $@

build/extracted/magic/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract signoff/$*.toml -D reduced= --out build/signoff/$*.extract --to build/extracted/magic $*

build/extracted/%_reduced.spice: build/extracted/magic/%.spice scripts/reduce_extracted.py
	python3 scripts/reduce_extracted.py $< --output $@

gds: build/ring/ring.gds $(BLOCK_GDS)

# KLayout's Python module renders the layout plot.
PYTHON_EXE ?= python3
doc/plots/ring_layout.png: build/ring/ring.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< --cell ring --output $@ --width 1000 --height 420

# The drawn blocks of the charge path in a row: clock generator, filter, pump slice and dump buffer.
CHARGE_PATH_GDS := build/gds/nonoverlap.gds build/gds/sc_filter.gds build/gds/cp_slice.gds build/gds/ugb.gds
doc/plots/charge_path_layout.png: $(CHARGE_PATH_GDS) scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $(CHARGE_PATH_GDS) --output $@ --width 1200 --height 420

doc/plots/ring_tuning.png: model/measured/*.json model/measured/schematic/*.json scripts/plot_tuning.py
	$(PYTHON) scripts/plot_tuning.py model/measured/tt.json model/measured/ss_hot.json model/measured/ff_cold.json \
		--schematic $(wildcard model/measured/schematic/*.json) --output $@

ring-gds: netlist build/extracted/ring_reduced.spice $(PYTHON)
	signoff run signoff/ring.toml --only drc,lvs,pex
	signoff sim signoff/sparrow.toml loop --corner $(CORNER)

# CLOSED LOOP ON TRANSISTORS
# The loop and model targets run the sign-off's own benches through signoff sim, on the netlists that the
# sign-off simulates (every drawn block extracted), so they print what the sign-off prints at that corner.
CORNER_NAME := $(or $(if $(filter ss,$(CORNER)),ss_hot),$(if $(filter ff,$(CORNER)),ff_cold),$(CORNER))
DRAWN := netlist build/extracted/ring_reduced.spice $(BLOCK_EXTRACTED)

loop: $(DRAWN) $(PYTHON)
	signoff sim signoff/sparrow.toml loop --corner $(CORNER_NAME) -j 1 --out build/signoff/loop_$(CORNER_NAME)

# The locked loop's step response on every band the search can end on, as the sign-off runs it
loop-steps: $(DRAWN) $(PYTHON)
	signoff sim signoff/sparrow.toml loop_steps --corner $(CORNER_NAME) -j 1 --out build/signoff/loop_steps_$(CORNER_NAME)

record-loop-steps: $(PYTHON)
	@test -n "$(RUN)" || { echo "name the run: make record-loop-steps CORNER=... RUN=..." >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py record-loop-steps --run "$(RUN)" --corner $(CORNER_NAME) \
		--folder build/signoff/loop_steps_$(CORNER_NAME)/spec/loop_steps/$(CORNER_NAME)

# The whole loop on transistors from a 1 ns phase error, too long for CI; make record-loop-full keeps its result.
loop-full: $(DRAWN) $(PYTHON)
	$(PYTHON) scripts/loop_full.py --corner $(CORNER_NAME)

# Each band's lock slope for every pump code, the trim fit's input beside the block figures; too long for CI.
lock-slopes: $(DRAWN) $(PYTHON)
	$(PYTHON) scripts/lock_slopes.py --corner $(CORNER_NAME) --output model/measured/lock_slopes_$(CORNER_NAME).json

# The trim table from the committed block figures and lock slopes of the three corners.
trim: $(PYTHON)
	$(PYTHON) model/trim.py model/measured/tt.json model/measured/ss_hot.json model/measured/ff_cold.json \
		--lock-slopes $(wildcard model/measured/lock_slopes_*.json) --write rtl/trim_table.svh

record-loop-full:
	@test -s build/runs/loop_full/$(CORNER_NAME)/result.json || { echo "run make loop-full CORNER=$(CORNER) first" >&2; exit 1; }
	@mkdir -p doc/record
	cp build/runs/loop_full/$(CORNER_NAME)/result.json doc/record/loop_full_$(CORNER_NAME).json

# BLOCK BENCHES AND THE MODEL (make model CORNER=ss)
model: $(DRAWN) $(PYTHON)
	signoff sim signoff/sparrow.toml model --corner $(CORNER_NAME) -j 1 --out build/signoff/model_$(CORNER_NAME)

# CONTROLLER BENCH
logic: $(PYTHON)
	$(PYTHON) scripts/logic_bench.py

# ONE DECK AT A CROSSING OF THE RANGES (make crossing DECK=bench/nonoverlap.sp CORNER=slow_cold)
crossing: $(DRAWN) $(PYTHON)
	$(PYTHON) scripts/spicerun.py --corners bench/crossings.toml $(CORNER) $(DECK)

# CONTROLLER THROUGH THE STOCK OPENROAD FLOW
flow:
	tclsh flow/sparrow_ctrl.tcl

# C BRING-UP LIBRARY
SW_FLAGS := -std=c99 -pedantic -O2 -Wall -Wextra -Werror

build/sw/libsparrow.so: sw/sparrow.c sw/sparrow.h
	@mkdir -p build/sw
	cc $(SW_FLAGS) -fPIC -shared -o $@ sw/sparrow.c

build/sw/test_sparrow: tests/c/test_sparrow.c sw/sparrow.c sw/sparrow.h
	@mkdir -p build/sw
	cc $(SW_FLAGS) -Isw -o $@ tests/c/test_sparrow.c sw/sparrow.c

sw: build/sw/libsparrow.so

sw-test: build/sw/test_sparrow
	build/sw/test_sparrow

# BRING-UP THROUGH THE LIBRARY (make bringup FREF=75)
bringup: $(PYTHON)
	$(PYTHON) scripts/bringup.py --fref $(FREF)

# ONE DECK AT ONE CORNER (make bench DECK=bench/ring_tune.sp CORNER=tt)
bench: $(DRAWN) $(PYTHON)
	$(PYTHON) scripts/spicerun.py $(CORNER) $(DECK)

# DATASHEET
# After a whole sign-off run, make record RUN="<the run's name>" keeps its tables in doc/record/ and redraws the
# phase-noise plot; make datasheet then rebuilds doc/datasheet.md from what is recorded.
record: $(PYTHON)
	@test -n "$(RUN)" || { echo "name the run: make record RUN=..." >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py record --run "$(RUN)"

datasheet: $(PYTHON)
	$(PYTHON) scripts/datasheet.py build

# TESTS AND SIGN-OFF
# The unit tests and the drawn blocks' own sign-off runs go beside the IP's, which they never write to, to keep
# CI within its wall time; their logs are printed after it.
BLOCK_CONFIGS := signoff/ring.toml $(addprefix signoff/,$(addsuffix .toml,$(BLOCKS)))

test: $(DRAWN) $(PYTHON)
	@mkdir -p build/logs
	@$(PYTHON) -m pytest -q tests > build/logs/unit_tests.log 2>&1 & unit=$$!; \
	( status=0; for config in $(BLOCK_CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; done; \
	  exit $$status ) & blocks=$$!; \
	signoff run signoff/sparrow.toml; sparrow=$$?; \
	wait $$blocks; drawn=$$?; \
	wait $$unit; tests=$$?; \
	for config in $(BLOCK_CONFIGS); do echo "signoff run $$config:"; cat build/logs/$$(basename $$config .toml).log; done; \
	echo "unit tests:"; cat build/logs/unit_tests.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$tests -eq 0 && test $$drawn -eq 0 && test $$sparrow -eq 0

clean:
	rm -rf build
