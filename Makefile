# muniir build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist rtl seq-bench seq-reset test tones clean

all: netlist rtl

# measurement and model tests, after a build from source
test: netlist rtl
	$(PYTHON) -m pytest -q tests

# the main job: the whole filter's tones bench at typical
tones: netlist rtl
	signoff sim signoff/muniir.toml tones --corner tt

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

clean:
	rm -rf build
