# kowhai-triad build

LEAVES := coil pa_cell replica trim_dac bias_gen driver splitter combiner
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test signoff procedure clean convergence idle-sweep onset2-sweep code-sweep

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.tcl
	tclsh xschem/netlist.tcl $* build/netlist

test: netlists
	tclsh tests/run.tcl

signoff: netlists
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

procedure:
	tclsh design/procedure.tcl

# Recorded runs, too long for CI
convergence: netlists
	tclsh benches/records.tcl convergence

idle-sweep: netlists
	tclsh benches/records.tcl idle

onset2-sweep: netlists
	tclsh benches/records.tcl onset2

code-sweep: netlists
	tclsh benches/records.tcl codes

clean:
	rm -rf build
