# orpine-sigma build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl seq_cells test coefficients crossings clean
all: netlist rtl seq_cells layout int1_schematic int1_sim int2_schematic int2_sim

netlist: $(NETLISTS)

rtl: build/seq/wake_seq.vvp

# compile the sequencer for d_cosim
build/seq/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $<

# route the sequencer and write it as standard-cell transistors for mod_pd
# The committed spice/wake_seq_cells.spice must equal this build ([[rebuilt]]).
seq_cells: build/seq/wake_seq_cells.spice

build/seq/wake_seq_cells.spice: rtl/wake_seq.sv flow/config.mk flow/wake_seq.sdc flow/seq_flow.py flow/seq_spice.py
	@mkdir -p build/seq
	SIGNOFF_DIR=$(abspath build/seq/flow) python3 flow/seq_flow.py >build/seq/flow.log 2>&1 || { tail -20 build/seq/flow.log; exit 1; }
	python3 flow/seq_spice.py build/seq/flow/orfs/results/ihp-sg13g2/wake_seq/base $@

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

# whole circuit at tt from -1 to +1 FS, outside CI, into doc/dc_sweep.rst
.PHONY: dc_sweep
dc_sweep: all
	python3 scripts/dc_sweep.py

# overload wake-up and DVDD loss, whole-circuit rows kept outside CI for its time
.PHONY: long
long: all
	signoff run long/orpine_sigma_long.toml

# block benches at the crossing corners, outside CI, into doc/crossings.rst
# RUN names the run in the table, for example RUN="make crossings on the working tree of commit 981d0a8"
crossings: all
	python3 crossings/run_crossings.py --jobs 4 --run "$(RUN)"

# every row at every corner from the last signoff run of the main configuration
# RUN names that run in the table, for example RUN="the CI run of commit 8434687"
.PHONY: results
results:
	python3 scripts/results_table.py signoff/orpine_sigma.toml build/signoff/orpine_sigma/spec/values.csv --run "$(RUN)" --out doc/results.rst

clean:
	rm -rf build

# integrator layouts, their pictures and their LVS schematics
.PHONY: layout layout_png int1_schematic int2_schematic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/int1.gds build/layout/int2.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl $(abspath build/layout) >build/layout/$*_magic.log 2>&1 </dev/null
	@grep -q '^wrote ' build/layout/$*_magic.log || { tail -20 build/layout/$*_magic.log; exit 1; }
	klayout -zz -r layout/extblock.py -rd source=build/layout/$*_magic.gds -rd target=$@

layout_png: doc/int1_layout.png doc/int2_layout.png

doc/%_layout.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

int1_schematic: build/int1/int1.spice
int2_schematic: build/int2/int2.spice

build/int1/int1.spice: spice/int1.spice build/xschem/ota_tc.spice build/xschem/cmfb_rd.spice
build/int2/int2.spice: spice/int2.spice build/xschem/ota_tc2.spice build/xschem/cmfb_rd.spice
build/int1/int1.spice build/int2/int2.spice:
	@mkdir -p $(@D)
	cat $^ >$@

# simulation netlists of the drawn integrators, fingers and resistor pieces merged
# Magic's extraction is made through a copy of the configuration without its extracted key,
# because signoff refuses a configuration whose extracted netlist is not built yet. Each CMFB
# divider segment is kept as two elements, because one lumps its body capacitance and moves
# the common-mode phase margin by 2 degrees.
.PHONY: int1_sim int2_sim
int1_sim: build/int1/int1_sim.spice
int2_sim: build/int2/int2_sim.spice

build/int1/int1_sim.spice: build/layout/int1.gds build/int1/int1.spice signoff/orpine_sigma_int1.toml
build/int2/int2_sim.spice: build/layout/int2.gds build/int2/int2.spice signoff/orpine_sigma_int2.toml
build/int1/int1_sim.spice build/int2/int2_sim.spice: build/%_sim.spice: layout/merge_extracted.py
	sed '/^extracted = /d' signoff/orpine_sigma_$(*F).toml >$(@D)/$(*F)_extract.toml
	signoff extract $(@D)/$(*F)_extract.toml $(*F) --out $(@D)/extract
	python3 layout/merge_extracted.py --parts 2 build/extracted/$(*F).spice build/$*.spice $@

# model at tt, outside CI: DC transfer from -1 to +1 FS and a spectrum of 8 records, into build/model_sweep
.PHONY: model_sweep plots
model_sweep: all
	signoff sim signoff/orpine_sigma.toml model --corner tt
	python3 scripts/model_sweep.py build/signoff/orpine_sigma.sim.model/spec/model/tt/model.par

# three-level quantiser in the model, outside CI: threshold, comparator offsets and RC spread on
# the plan's nominal figures; PAR=model.par of a model bench run and THRESHOLD_MV=value hold a corner
.PHONY: three_level
three_level:
	python3 scripts/three_level.py $(PAR) $(if $(THRESHOLD_MV),--threshold-mv $(THRESHOLD_MV)) --jobs 4

# datasheet plots from the recorded runs (model_sweep, int1_loop and mod at tt); RUN names them
plots:
	python3 scripts/plots.py --run "$(RUN)"
