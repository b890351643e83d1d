CORNER ?= tt
PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist loop model logic bench test clean ring-gds

all: netlist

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
# The loop then runs on the extracted ring, which sparrow.toml names as the ring's layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/ring/ring.gds: layout/ring.tcl
	@mkdir -p build/ring
	cd build/ring && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ring.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

ring-gds: netlist build/ring/ring.gds $(PYTHON)
	signoff run signoff/ring.toml --only drc,lvs,pex
	signoff extract signoff/sparrow.toml ring
	signoff sim signoff/sparrow.toml loop --corner $(CORNER)

# CLOSED LOOP ON TRANSISTORS
loop: netlist $(PYTHON)
	$(PYTHON) scripts/loop_bench.py --corner $(CORNER)

# BLOCK BENCHES AND THE MODEL (make model CORNER=ss)
model: netlist $(PYTHON)
	$(PYTHON) scripts/model_bench.py --corner $(CORNER)

# CONTROLLER BENCH
logic: $(PYTHON)
	$(PYTHON) scripts/logic_bench.py

# ONE DECK AT ONE CORNER (make bench DECK=bench/ring_tune.sp CORNER=tt)
bench: netlist $(PYTHON)
	$(PYTHON) scripts/spicerun.py $(CORNER) $(DECK)

# TESTS AND SIGN-OFF
test: netlist $(PYTHON)
	$(PYTHON) -m pytest -q tests
	signoff run signoff/sparrow.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
