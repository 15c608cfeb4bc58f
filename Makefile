# Hushbank make targets

TCLSH ?= tclsh
YOSYS ?= yosys
BENCH ?= retain_deep
CORNER ?= tt

LEAVES := hb_bitcell hb_column hb_sense hb_regulator hb_footer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DRAWN := hb_regulator hb_footer

.PHONY: all build netlist synth layout rules generated retain sim test sequencer_reset sequencer_bench sequencer_flow model-sweeps datasheet signoff crossings clean

all: build

build: netlist synth

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl $*

synth: build/synth/hb_sequencer.spice

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl scripts/layout.tcl
	$(TCLSH) scripts/layout.tcl $*

rules: layout
	$(TCLSH) scripts/rules.tcl --limit 0 $(DRAWN:%=build/layout/%.gds)

build/synth/hb_sequencer.v: rtl/hb_sequencer.sv scripts/synth.tcl
	mkdir -p build/synth
	TMPDIR=/tmp $(YOSYS) -q -c scripts/synth.tcl

build/synth/hb_sequencer.spice: build/synth/hb_sequencer.v scripts/synth_spice.tcl
	TMPDIR=/tmp $(YOSYS) -q -c scripts/synth_spice.tcl -- build/synth/hb_sequencer.v build/synth/hb_sequencer.spice

# Rewrite the generated array and macro benches from their scripts
generated:
	$(TCLSH) scripts/gen_array.tcl spice/hb_array.spice
	$(TCLSH) scripts/gen_benches.tcl benches
	$(TCLSH) scripts/regulator_benches.tcl benches

retain:
	$(MAKE) sim BENCH=retain_deep CORNER=tt
	$(MAKE) sim BENCH=retain_deep_inverse CORNER=tt

sim:
	$(TCLSH) scripts/run_bench.tcl --check $(BENCH) $(CORNER)
	$(MAKE) build layout
	$(TCLSH) scripts/run_bench.tcl $(BENCH) $(CORNER)

test: synth
	$(TCLSH) tests/run.tcl

sequencer_reset:
	$(TCLSH) scripts/sequencer_reset.tcl

sequencer_bench:
	$(TCLSH) scripts/sequencer_bench.tcl

sequencer_flow: build/synth/hb_sequencer.v
	$(TCLSH) scripts/sequencer_flow.tcl

signoff: build layout
	$(TCLSH) scripts/signoff_all.tcl

# Model records too long for CI, and the datasheet drawn from them
model-sweeps: build layout
	$(TCLSH) scripts/model_sweeps.tcl

datasheet: layout
	$(TCLSH) scripts/datasheet.tcl

# Both crossing configurations, on CORES cores or all of them
crossings: build layout
	$(TCLSH) scripts/crossings.tcl $(if $(CORES),-j $(CORES))

clean:
	rm -rf build
