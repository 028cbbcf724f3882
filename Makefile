# Dapod data slice
CORNER ?= tt
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
GDS := build/gds/dly_stage.gds
EXTRACTED := build/extracted/dly_stage_nf.spice
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
# corners of the delay against code plot
DELAY_CORNERS := tt ss ff
# Sign-off configurations, run side by side by make test and make signoff
CONFIGS := dapod dly_stage
RUNS := $(CONFIGS:%=signoff-%)
# the makes that the tests and sign-off start (a planted fault's netlist build, Verilator's) run as they do
# alone, outside the job slots of the make that runs them side by side
ALONE := env -u MAKEFLAGS -u MFLAGS

.PHONY: all setup netlists gds layout layout-eye $(DELAY_CORNERS:%=delay-table-%) lane zq logic flow delay stage drift burst scan test unit signoff $(RUNS) clean
all: netlists

# Python packages the benches and tests import
setup: build/.setup
build/.setup:
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy scipy matplotlib pytest
	@touch $@

# Transistor lane at one corner
lane: setup netlists
	$(PYTHON) bench/lane.py --corner $(CORNER)

# Long ZQ calibration against the bench 240 ohm resistor at one corner
zq: setup netlists
	$(PYTHON) bench/zq.py --corner $(CORNER)

# Training logic: the Verilator bench around the model and the Icarus reset test
logic: setup
	$(PYTHON) bench/logic.py

# Logic through the stock OpenROAD flow, timed at the slow and fast corners (LANES=2 or 4 for a trial build)
flow: setup
	$(PYTHON) bench/flow.py $(if $(LANES),--lanes $(LANES))

# Strobe path: trim by dly_cal on the master, then every code and the supply split
delay: setup netlists
	$(PYTHON) bench/delay.py --corner $(CORNER)

# One delay stage loaded as in the line, at the master's current
stage: setup netlists
	$(PYTHON) bench/stage.py --corner $(CORNER)

# Drift run on the model (training by rtl/, 0 to 100 C and the supply steps), with the training trace
drift: setup netlists
	$(PYTHON) bench/model_flow.py --corner $(CORNER) --trace doc/plots/training_trace.png

# Receive path alone: an isolated read burst, a two-burst gate probe and two reads one idle clk cycle apart
# at the codes trained on the model (CODES=file takes them from a codes file instead; JOBS runs at once,
# three unless given)
burst: setup netlists
	$(PYTHON) bench/burst.py --corner $(CORNER) $(if $(CODES),--codes $(CODES)) $(if $(JOBS),--jobs $(JOBS))

# Margin map of the byte on the model after training, reference code against delay code, then the
# transistor row at the trained reference (JOBS transistor runs at once, nproc unless given)
scan: setup netlists
	$(PYTHON) bench/burst.py --scan --corner $(CORNER) --plot doc/plots/margin_map.png $(if $(JOBS),--jobs $(JOBS))

# Unit tests and both sign-off configurations, side by side, each printed whole when it ends; a
# configuration that is missing or fails fails the target
test: setup netlists
	$(MAKE) --no-print-directory -j $(words unit $(RUNS)) --output-sync=target unit $(RUNS)

unit: setup netlists
	$(ALONE) $(PYTHON) -m pytest -q tests

signoff: setup netlists
	$(MAKE) --no-print-directory -j $(words $(RUNS)) --output-sync=target $(RUNS)

$(RUNS): signoff-%: setup netlists $(EXTRACTED)
	$(ALONE) signoff run $(if $(SIGNOFF_CORES),-j $(SIGNOFF_CORES)) signoff/$*.toml

# signoff counts one core for each bench run, though the lane, delay and model benches start two to four
# simulations each, and gives each planted fault an equal share of its cores: at 12 the model fault's three
# corners run at once instead of two and then one
signoff-dapod: SIGNOFF_CORES = 12

# The drawn delay stage: drawn, checked by DRC and LVS and extracted on its own, then the lane at ss and
# the delay bench at the three corners on its extraction, side by side; plots of the layout, the read eye
# and the delay against code
layout: setup netlists $(EXTRACTED)
	signoff run signoff/dly_stage.toml
	klayout -zz -rd gds=$(GDS) -rd png=doc/plots/dly_stage_layout.png -r tools/plot_layout.py
	$(MAKE) --no-print-directory -j 4 --output-sync=target layout-eye $(DELAY_CORNERS:%=delay-table-%)
	$(PYTHON) tools/plot_delay_codes.py doc/plots/delay_codes.png $(DELAY_CORNERS:%=build/delay/%)

layout-eye: setup netlists $(EXTRACTED)
	signoff sim signoff/dapod.toml lane --corner ss
	$(PYTHON) tools/plot_read_eye.py build/signoff/dapod.sim.lane/spec/lane/ss doc/plots/read_eye_ss_extracted.png

$(DELAY_CORNERS:%=delay-table-%): delay-table-%: setup netlists $(EXTRACTED)
	$(PYTHON) bench/delay.py --corner $* --dir build/delay/$* --jobs 2

gds: $(GDS)

# Magic extracts each finger as a device of its own, which doubles the stage's devices; every bench
# simulates the same extraction with the parallel fingers merged into one device each
$(EXTRACTED): $(GDS) build/cells/dly_stage.spice tools/merge_fingers.py
	signoff extract signoff/dly_stage.toml dly_stage
	$(PYTHON) tools/merge_fingers.py build/extracted/dly_stage.spice $@

$(GDS): layout/dly_stage.py
	@mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/dly_stage.py $@

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line, its continuations and .ends; restore them
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/cells/tmp_$* $*.sch
	sed -e 's/^\*\*\.subckt/.subckt/' -e '/^\.subckt/,/^[^*+]/s/^\*+/+/' -e 's/^\*\*\.ends/.ends/' build/cells/tmp_$*/$*.spice > $@
	rm -rf build/cells/tmp_$*
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

clean:
	rm -rf build
