# cowmix build and benches

PYTHON ?= python3
CORNER ?= tt
FCLK ?= 2.4
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup cells rtl loop model clockpath quadrant check signoff test clean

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
rtl: build/rtl/cowmix_cosim.vvp build/rtl/cowmix_cosim_locked.vvp build/rtl/quadrant.vvp

build/rtl/cowmix_cosim.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build/rtl
	iverilog -g2012 -s cowmix_cosim -o $@ $^

# The loop's step run starts in lock in quadrant 1, which this wrapper loads into the logic.
build/rtl/cowmix_cosim_locked.vvp: $(wildcard rtl/*.sv) benches/cosim_locked.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s cowmix_cosim_locked -o $@ $^

# The quadrant bench runs the phase FSM alone, with its own stimulus logic.
build/rtl/quadrant.vvp: benches/quadrant.sv rtl/phase_fsm.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s quadrant_cosim -o $@ $^

# Run the closed loop at one corner; FCLK=1.6 runs it at the low end of the clock range
loop: all
	signoff sim signoff/cowmix.toml loop --corner $(CORNER) $(if $(filter-out 2.4,$(FCLK)),--at fclk_ghz=$(FCLK))

# Measure the blocks, fit the model and sweep lock at both clock rates
model: all
	signoff sim -j 1 --out build/signoff/model.$(CORNER) signoff/cowmix.toml model --corner $(CORNER)

# Run the clock-path or quadrant bench at one corner, with every sample when SAMPLES is set
clockpath: all
	signoff sim -j 1 --out build/signoff/$@.$(CORNER) $(if $(SAMPLES),--samples $(SAMPLES),--samples 0) benches/long.toml $@ --corner $(CORNER)

quadrant: all
	signoff sim -j 1 --out build/signoff/$@.$(CORNER) $(if $(SAMPLES),--samples $(SAMPLES),--samples 0) signoff/cowmix.toml $@ --corner $(CORNER)

check: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run -j $(SIGNOFF_JOBS) signoff/cowmix.toml

# Run the unit tests beside signoff to save wall time; print the pending list whatever
# signoff says, then fail on the tests or pass on signoff's status.
# Each loop job runs three decks side by side, and the step run at ff_cold is the longest
# path of the run, so the tests and the command benches run at a lower priority. Four
# slots beside the three loop jobs keep the 22 quadrant runs off that path.
SIGNOFF_JOBS ?= 7

# Stop signoff in time for the pending list to print inside CI's two hours
SIGNOFF_MINUTES ?= 105

test: all
	@nice -n 10 $(PYTHON) -m pytest -q tests >build/pytest.log 2>&1 & tests_pid=$$!; \
	status=0; timeout --kill-after=60 $(SIGNOFF_MINUTES)m signoff run -j $(SIGNOFF_JOBS) signoff/cowmix.toml || status=$$?; \
	[ $$status -ne 124 ] || echo "signoff stopped after $(SIGNOFF_MINUTES) minutes"; \
	tests=0; wait $$tests_pid || tests=$$?; \
	echo "unit tests:"; cat build/pytest.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	[ $$tests -eq 0 ] || exit $$tests; exit $$status

clean:
	rm -rf build
