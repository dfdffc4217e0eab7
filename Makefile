# muniir build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist rtl seq-bench seq-reset test tones wide-corners mismatch layout layout-png crossings plots clean

all: netlist rtl layout

# measurement and model tests, after a build from source
test: netlist rtl
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

# the main job: the whole filter's tones bench at typical, on the extracted kernel
tones: netlist rtl layout
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	signoff sim signoff/muniir.toml tones --corner tt

# the 2 MHz mode's whole-filter decks at the three corners, outside CI (about 16 CPU
# minutes a corner, two decks at a time); CI holds the mode with the kernel alone and
# the model
wide-corners: netlist rtl layout
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	signoff sim wide/wide.toml tones_wide wake_wide --corner tt -j 2 --out build/wide/tt
	signoff sim wide/wide.toml tones_wide wake_wide --corner slow -j 2 --out build/wide/slow
	signoff sim wide/wide.toml tones_wide wake_wide --corner fast -j 2 --out build/wide/fast

# the block benches once at the crossings of the corner ranges, outside CI
crossings: netlist rtl layout
	$(PYTHON) -m muniir.crossings

netlist: $(NETLISTS)

# one xschem at a time, since parallel runs can cut a netlist short
.NOTPARALLEL: netlist
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

# sequencer image for d_cosim, and its Icarus benches
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/seq_%.vvp: tests/rtl/seq_%.sv rtl/sequencer.sv
	@mkdir -p build/rtl
	@iverilog -g2012 -s seq_$* -o $@ $^

# print the figure line alone, and fail only when the simulation did not run
seq-bench seq-reset: seq-%: build/rtl/seq_%.vvp
	@vvp -n $< > build/rtl/seq_$*.log || { cat build/rtl/seq_$*.log; exit 1; }
	@grep -E '^[a-z_]+ = [0-9]+$$' build/rtl/seq_$*.log | tail -n 1 | grep . || { cat build/rtl/seq_$*.log; exit 1; }

# the sequencer through the stock OpenROAD flow on sky130hd, then its figures
# The flow starts afresh each time, so that no figure comes from an older run.
.PHONY: seq-flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_CORES ?= 1

seq-flow:
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/sequencer/config.mk \
	  WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) > $(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -n 40 $(FLOW_WORK)/flow.log; echo "seq-flow: the flow failed, see $(FLOW_WORK)/flow.log"; exit 1; }
	@$(PYTHON) -m muniir.seq_flow $(FLOW_WORK)

# offset with 30 fixed-seed mismatch samples at slow and at fast, outside CI
# (about 3 CPU minutes a sample, on every core but one)
MISMATCH_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 1 ] && echo $$((n - 1)) || echo 1)
mismatch: netlist rtl layout
	signoff sim signoff/muniir.toml offset --corner slow --samples 30 -j $(MISMATCH_JOBS) --out build/mismatch/slow
	signoff sim signoff/muniir.toml offset --corner fast --samples 30 -j $(MISMATCH_JOBS) --out build/mismatch/fast
	$(PYTHON) -m muniir.mismatch build/mismatch | tee build/mismatch/table.txt

# the kernel's layout, drawn by Magic in batch from layout/kernel.tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	@mkdir -p build/layout
	@rm -f build/layout/kernel.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kernel.tcl < /dev/null > build/layout/kernel.log 2>&1 \
	  || { cat build/layout/kernel.log; exit 1; }
	@test -s build/layout/kernel.gds || { cat build/layout/kernel.log; exit 1; }
	@tail -n 1 build/layout/kernel.log

# picture of the layout for the documentation
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/kernel.gds doc/kernel_layout.png

# datasheet plots from a run's spec folder (PLOT_FLAGS=--no-model leaves out the model's files)
RUN ?= build/signoff/muniir/spec
WIDE_RUNS ?= build/wide/tt/spec build/wide/slow/spec build/wide/fast/spec
PLOT_FLAGS ?=

plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) doc/plots.py $(RUN) $(addprefix --wide ,$(WIDE_RUNS)) --out doc $(PLOT_FLAGS)

clean:
	rm -rf build
