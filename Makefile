# orpine-sigma build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl test coefficients clean
all: netlist rtl

netlist: $(NETLISTS)

rtl: build/seq/wake_seq.vvp

# compile the sequencer for d_cosim
build/seq/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $<

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* failed, see build/xschem/$*.log"; rm -f $@; exit 1; }

test:
	python3 -m pytest -q tests

coefficients:
	python3 -m orpine.coefficients

clean:
	rm -rf build
