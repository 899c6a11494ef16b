# Cluvik build

override PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bootstrap_switch cdac comparator bias_bank
SCHEMATICS := $(wildcard $(CELLS:%=design/%.sch))
NETLISTS := $(SCHEMATICS:design/%.sch=build/design/%.spice)

.PHONY: all netlists rtl layout test pytest signoff convert flow mode-cases crossings step-crossings sine-ss-cold memory moving-drawn step-drawn clean
.DELETE_ON_ERROR:

all: netlists rtl layout

netlists: $(NETLISTS) build/design/comparator_estimated.spice

rtl: build/rtl/sar_control.vvp

# Compile the logic for d_cosim
build/rtl/sar_control.vvp: rtl/sar_control.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s sar_control -o $@ $<

# Netlist one leaf cell
# Parallel xschem runs can lose their netlist without a ~/.xschem folder.
build/design/%.spice: design/%.sch
	@mkdir -p build/design $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/design -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Add the estimated wire loads to the comparator's netlist
build/design/comparator_estimated.spice: build/design/comparator.spice design/comparator_wire_loads.spice
	sed '/^\.ends/e grep -v "^\*" design/comparator_wire_loads.spice' $< > $@
	@grep -q Cwire_gate_p $@ || { echo "no wire loads in $@"; exit 1; }

# Draw the comparator
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl build/design/comparator.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< </dev/null
	@test -s $@ || { echo "magic wrote no layout for the comparator"; exit 1; }

# Picture of the comparator layout
doc/plots/comparator_layout.png: layout/plot.py build/layout/comparator.gds
	$(PYTHON_EXE) $< build/layout/comparator.gds $@

# Run the tests and the sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q -rx tests

signoff: all
	signoff run signoff/cluvik.toml
	signoff run signoff/comparator.toml
	signoff run signoff/cluvik_drawn.toml

# Convert four DC inputs in fast mode at typical
convert: all
	signoff sim signoff/cluvik.toml convert_fast --corner tt

# Take sar_control through the stock flow to a routed design
flow:
	flow/run.sh

# Records outside CI
# Each prints its figures and leaves its runs under build/.
mode-cases: all
	signoff sim signoff/cluvik.toml fast_to_slow mid_conversion while_tracking --corner tt -j 3 --out build/mode_cases

crossings: all
	signoff sim benches/blocks/crossings.toml input_path cdac switches comparator bias -j 4 --out build/crossings \
	  --corner ss_cold,ff_low_hot,ff_high_cold,sf_typical,fs_typical,ss_best_passives

step-crossings: all
	signoff sim signoff/cluvik.toml convert_step --corner tt,ss_cold,ff_hot --at vdd=1.08,1.32 --at temp=0,70 \
	  -j 6 --out build/step_crossings

memory: all
	signoff sim signoff/comparator.toml memory --corner tt,ss_cold,ff_hot -j 3 --out build/memory
	signoff sim signoff/comparator.toml memory --corner ss_cold --at temp=70 --out build/memory_hot

sine-ss-cold: all
	signoff sim signoff/cluvik.toml agreement --corner ss_cold --out build/sine_ss_cold

moving-drawn: all
	signoff sim signoff/cluvik_drawn.toml convert_moving --corner tt,ss_cold,ff_hot -j 3 --out build/moving_drawn

step-drawn: all
	signoff sim signoff/cluvik_drawn.toml convert_step --corner ss_cold --at temp=0,70 -j 2 --out build/step_drawn

# Datasheet records: the model's spectra and code density at tt, and the comparator's decision time
records: all
	signoff sim signoff/cluvik.toml model_records --corner tt --samples 2 --out build/records/model
	signoff sim signoff/cluvik.toml decision_sweep --corner tt --out build/records/decision_tt
	signoff sim signoff/cluvik.toml decision_sweep --corner ss_cold --at temp=0,70 --out build/records/decision_ss_cold

# Datasheet plots from the records, titled with the commit that made them
plots: doc/plots/comparator_layout.png
	python3 doc/plots.py --records build/records --run $$(git rev-parse --short HEAD)

clean:
	rm -rf build
