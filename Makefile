# cowmix build and benches

PYTHON ?= python3
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup cells rtl loop signoff test clean

all: setup cells rtl

# Install the Python packages the benches import
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

cells: $(NETLISTS)

# Netlist one leaf cell as a subcircuit; an automatic net name means an unconnected pin.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1 || (cat build/cells/$*.log; exit 1)
	@test -s $@ || (echo "no netlist for $*"; exit 1)
	@if grep -Eq '\bnet[0-9]+\b' $@; then echo "$@: unconnected pins"; grep -En '\bnet[0-9]+\b' $@; rm -f $@; exit 1; fi

# Compile the logic for d_cosim (Icarus, model simulation="ivlng").
rtl: build/rtl/cowmix_cosim.vvp build/rtl/quadrant.vvp

build/rtl/cowmix_cosim.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build/rtl
	iverilog -g2012 -s cowmix_cosim -o $@ $^

# The quadrant bench runs the phase FSM alone, with its own stimulus logic.
build/rtl/quadrant.vvp: benches/quadrant.sv rtl/phase_fsm.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s quadrant_cosim -o $@ $^

loop: all
	signoff sim signoff/cowmix.toml loop --corner $(CORNER)

signoff: all
	signoff run signoff/cowmix.toml

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/cowmix.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
