PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := input_network ota pseudo_resistor replica_bias reference_filter bias_tree midrail_buffer settle_switch
BENCHES := ac noise tran loop supply startup psrr trim fixedgate chain replica_loop
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist schematics sim test clean

all: netlist sim

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together need undo in memory
build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# rewrites the schematics that a script types out
schematics:
	for script in xschem/generate/*.py; do \
		case $$script in */schematic.py) ;; *) python3 $$script . || exit 1 ;; esac; \
	done

sim: netlist
	tclsh flow/sim.tcl signoff/saitrak.toml tt $(BENCHES)

test: netlist
	tclsh tests/run.tcl | tee build/tests.log
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@echo "tests: $$(tail -n 1 build/tests.log)"

clean:
	rm -rf build
