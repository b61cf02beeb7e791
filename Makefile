# cowmix build and benches

PYTHON ?= python3
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all cells rtl loop signoff test clean

all: cells rtl

cells: $(NETLISTS)

# Netlist one leaf cell as a subcircuit; an automatic net name means an unconnected pin.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1 || (cat build/cells/$*.log; exit 1)
	@test -s $@ || (echo "no netlist for $*"; exit 1)
	@if grep -Eq '\bnet[0-9]+\b' $@; then echo "$@: unconnected pins"; grep -En '\bnet[0-9]+\b' $@; rm -f $@; exit 1; fi

loop: all
	signoff sim signoff/cowmix.toml loop --corner $(CORNER)

signoff: all
	signoff run signoff/cowmix.toml

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
