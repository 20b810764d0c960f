# ============================================================================
# Makefile  Builds every Niptide netlist from source
# ============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LIBERTY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

XSCHEM_CELLS := bitcell

NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice) \
            build/spice/sequencer.spice

.PHONY: all netlists array decoder stimulus retention_load test signoff crossings startup clean

all: netlists

netlists: $(NETLISTS)

# leaf cells drawn in xschem
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem/$*.work
	mkdir -p $${HOME:-/tmp}/.xschem
	cd build/xschem/$*.work && HOME=$${HOME:-/tmp} xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set top_subckt 1' --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem/$*.work $(CURDIR)/$<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/xschem/$*.work/$*.spice > $@

# sequencer: Yosys to sg13g2 cells, then the kit's subcircuit pin order
build/spice/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build/spice
	LIBERTY=$(LIBERTY) yosys -q -c scripts/synth_sequencer.tcl

build/spice/sequencer.spice: build/spice/sequencer.v scripts/verilog_to_spice.tcl
	tclsh scripts/verilog_to_spice.tcl $< $(STDCELLS) $@

# typed-out array netlist, committed beside its generator
array: scripts/gen_array.tcl
	tclsh scripts/gen_array.tcl > spice/array.spice

decoder: scripts/gen_row_decoder.tcl
	tclsh scripts/gen_row_decoder.tcl > cells/row_decoder.spice

stimulus: scripts/gen_stimulus.tcl
	tclsh scripts/gen_stimulus.tcl benches/stimulus

retention_load: scripts/gen_retention_load.tcl
	tclsh scripts/gen_retention_load.tcl benches/common/retention_load.inc

test:
	tclsh tests/run_tests.tcl

signoff: netlists
	signoff run signoff/niptide.toml

# block benches at the crossings of the ranges, outside CI
crossings: netlists
	tclsh scripts/crossings.tcl

# bias start-up from iref = 0, then the first entry at the settling time
startup: netlists
	signoff sim signoff/niptide.toml startup -j 2 --samples 0 --at deep=0 \
	    --out build/startup/bias
	signoff sim benches/first_entry.toml first_entry -j 2 --corner ss_1p08V_0C \
	    --samples 0 --at deep=0,1 --at tentry=29e-6 --out build/startup/entry

clean:
	rm -rf build
