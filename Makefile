# kowhai-triad build

LEAVES := coil pa_cell replica trim_dac bias_gen driver splitter combiner
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout model test signoff procedure clean convergence idle-sweep onset2-sweep code-sweep crossed onset-study datasheet

all: netlists layout model

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.tcl
	tclsh xschem/netlist.tcl $* build/netlist

# Verilog-A cell model, compiled by OpenVAF for ngspice
model: build/model/kowhai_cell.osdi

build/model/kowhai_cell.osdi: model/kowhai_cell.va
	mkdir -p build/model
	openvaf $< -o $@

test: netlists
	tclsh tests/run.tcl

signoff: netlists layout model
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

procedure:
	tclsh design/procedure.tcl

# Core layout, its extraction, and the extraction with parallel fingers merged
layout: build/layout/kowhai_core.gds build/layout/kowhai_core_merged.spice

# Run Magic in an empty folder of its own, because it reads any .mag file left where it starts
# Magic crashes without a HOME, so that folder stands in for a missing one.
build/layout/kowhai_core.gds: layout/core.tcl
	rm -rf build/layout/magic $@
	mkdir -p build/layout/magic
	if [ -n "$$HOME" ]; then mkdir -p "$$HOME"; fi
	cd build/layout/magic && HOME="$${HOME:-$$PWD}" CORE_GDS=../kowhai_core.gds magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/core.tcl < /dev/null
	test -s $@

build/extracted/kowhai_core.spice: build/layout/kowhai_core.gds spice/kowhai_core.spice $(NETLISTS)
	signoff extract signoff/core.toml kowhai_core

build/layout/kowhai_core_merged.spice: build/extracted/kowhai_core.spice layout/merge.tcl
	tclsh layout/merge.tcl $< $@

# Datasheet curves and characteristics from the sign-off run's tables
datasheet:
	tclsh doc/datasheet.tcl --run build/signoff/kowhai --plots build/datasheet

# Layout picture for the README, written by KLayout
doc/core_layout.png: build/layout/kowhai_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# Recorded runs, too long for CI
convergence: netlists
	tclsh benches/records.tcl convergence

idle-sweep: netlists
	tclsh benches/records.tcl idle

onset2-sweep: netlists
	tclsh benches/records.tcl onset2

code-sweep: netlists
	tclsh benches/records.tcl codes

# Bias that each onset needs with linear gates, from ideal gate sources
onset-study: netlists
	tclsh benches/onset_study.tcl

# Short benches at the crossings of process, supply, temperature and passives
crossed: netlists layout
	tclsh benches/crossed.tcl build/crossed

clean:
	rm -rf build
