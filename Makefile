PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := input_network ota pseudo_resistor replica_bias reference_filter bias_tree midrail_buffer settle_switch
# longest first, so that the pool ends with short runs
BENCHES := model release fixedgate tran startup trim loop replica_loop midpoint psrr noise ac supply chain
NETLISTS := $(CELLS:%=build/spice/%.spice)
# every leaf cell is drawn
DRAWN := $(CELLS)
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 0
PLOT_PYTHON := build/venv/bin/python

.PHONY: all netlist layout plots schematics sim crossings characteristics thd artifact model records-model test clean

all: netlist sim

netlist: $(NETLISTS) build/spice/channel.spice

# the drawn channel's netlist for its LVS: the hand-written top and every leaf cell
build/spice/channel.spice: spice/channel.spice $(NETLISTS)
	cat $^ > $@

# xschem needs its own folder under HOME, and runs started together need undo in memory
build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS) build/layout/saitrak.gds

# the channel places the drawn leaf cells
build/layout/saitrak.gds: $(LAYOUTS)

# each script draws one cell and writes build/layout/CELL.gds
build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no layout in $@"; tail -n 20 build/layout/$*.log; exit 1; }

# small pictures for the documents; they are committed
plots: doc/layout_saitrak.png doc/thd_amplitude.png doc/response.png doc/corner_temperature.png doc/noise_density.png

doc/layout_%.png: build/layout/%.gds flow/plot_layout.py
	klayout -zz -r flow/plot_layout.py -rd gds=$< -rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=$@ -rd width=600

# plotting runs outside CI, in its own environment with matplotlib from PyPI
$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

# rewrites the schematics that a script types out
schematics:
	for script in xschem/generate/*.py; do \
		case $$script in */schematic.py) ;; *) python3 $$script . || exit 1 ;; esac; \
	done

# the channel benches simulate the drawn cells' extraction, and the model bench
# runs the model's testbench
sim: netlist layout model
	tclsh flow/sim.tcl signoff/saitrak.toml $(CORNER) $(SAMPLES) $(BENCHES)

# the datasheet's tables and the README's results, typed out from the last
# signoff run of the channel
# (make test or signoff run signoff/saitrak.toml first)
characteristics:
	@mkdir -p build/records
	tclsh flow/supply_split.tcl build/signoff/saitrak/spec/supply build/records/supply_split > build/records/supply_split.txt
	tclsh flow/characteristics.tcl build/signoff/saitrak/spec build/records/supply_split.txt doc/characteristics.rst README.md

# block benches and channel benches at the crossings of the specification's ranges, outside sign-off
crossings: netlist layout
	tclsh flow/crossings.tcl

# distortion sweeps and artifact recovery on the extracted core, outside sign-off
thd: netlist layout
	tclsh flow/records.tcl thd

artifact: netlist layout
	tclsh flow/records.tcl artifact

build/records/thd.txt:
	$(MAKE) thd

doc/thd_amplitude.png: build/records/thd.txt flow/plot_thd.py | $(PLOT_PYTHON)
	$(PLOT_PYTHON) flow/plot_thd.py $< $@

# response and corner against temperature, from signoff sim runs on the extracted cells
build/plots/response.txt: flow/plots.tcl flow/plots.toml benches/plots/response.sp benches/fixture.spice spice/saitrak.spice $(NETLISTS) $(LAYOUTS)
	tclsh flow/plots.tcl response

build/plots/corner_temperature.txt: flow/plots.tcl flow/plots.toml benches/fixedgate.sp benches/fixture.spice spice/saitrak.spice $(NETLISTS) $(LAYOUTS)
	tclsh flow/plots.tcl corner_temperature

doc/response.png doc/corner_temperature.png: doc/%.png: build/plots/%.txt flow/plot_curves.py | $(PLOT_PYTHON)
	$(PLOT_PYTHON) flow/plot_curves.py $* $< $@

# the real-number model and its self-checking testbench
model: build/model/saitrak_tb

build/model/saitrak_tb: model/saitrak.sv model/saitrak_tb.sv
	@mkdir -p build/model
	verilator --binary --timing -j 2 -Wall --top-module saitrak_tb --Mdir build/model -o saitrak_tb $^ > build/model/verilator.log 2>&1 || { tail -n 30 build/model/verilator.log; exit 1; }

# long model noise spectrum and the trim table over temperature, outside CI
records-model: model netlist layout
	tclsh flow/model_records.tcl

build/model_records/noise_density.txt:
	$(MAKE) records-model

doc/noise_density.png: build/model_records/noise_density.txt flow/plot_noise.py | $(PLOT_PYTHON)
	$(PLOT_PYTHON) flow/plot_noise.py $< $@

test: netlist layout model
	@mkdir -p build
	tclsh tests/run.tcl > build/tests.log 2>&1; status=$$?; cat build/tests.log; exit $$status
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@echo "tests: $$(tail -n 1 build/tests.log)"

clean:
	rm -rf build
