# torus-vga build and benches

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CONFIG := signoff/torus_vga.toml
PYTHON_EXE ?= python3

LEAVES := bias dac gain_core sa_regulator ota rfb
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/gain_core_shorted.spice \
	build/netlist/torus_vga_shorted.spice
XSCHEM_HOME := build/xschem-home
BENCHES := linearity quad gain gain_sweep gain_mismatch offset bandwidth stability supply function startup step headroom swing overload powerdown noise psrr ripple model
LOGIC_BENCHES := logic flow

.PHONY: all packages netlist kit layout layout-plot test channel signoff crossings grid model-parameters \
	datasheet-runs datasheet-plots flow clean $(BENCHES:%=bench-%) $(LOGIC_BENCHES:%=bench-%)

all: netlist kit layout

netlist: $(NETLISTS)

# xschem wants a writable home with a .xschem folder
build/netlist/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschemrc -o build/netlist \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; exit 1; }

# the same cell with the quad shorted, for the quad bench
build/netlist/gain_core_shorted.spice build/netlist/torus_vga_shorted.spice &: \
		build/netlist/gain_core.spice spice/torus_vga.spice scripts/short_quad.tcl
	tclsh scripts/short_quad.tcl build/netlist/gain_core.spice build/netlist/gain_core_shorted.spice \
	  spice/torus_vga.spice build/netlist/torus_vga_shorted.spice

# kit corners for the plain block decks in benches/block; the ss_cold and ff_hot
# headers take resistors and capacitors at their own corner, as sign-off does,
# because the kit's .lib ss and ff sections load them nominal
KIT_CONTINUOUS := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous
kit: build/kit/tt.spice build/kit/ss.spice build/kit/ff.spice build/kit/ss_cold.spice build/kit/ff_hot.spice

build/kit/tt.spice build/kit/ss.spice build/kit/ff.spice: build/kit/%.spice:
	@mkdir -p build/kit
	echo '.lib $(KIT_LIB) $*' >$@

build/kit/ss_cold.spice: KIT_CORNER := ss high -10 1.62
build/kit/ff_hot.spice: KIT_CORNER := ff low 70 1.98
build/kit/ss_cold.spice build/kit/ff_hot.spice:
	@mkdir -p build/kit
	@set -- $(KIT_CORNER); { \
	  echo '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1'; \
	  echo ".include $(KIT_CONTINUOUS)/parameters_fet_$$1.spice"; \
	  echo ".include $(KIT_CONTINUOUS)/parameters_res_$$2.spice"; \
	  echo ".include $(KIT_CONTINUOUS)/parameters_cap_$$2.spice"; \
	  for part in global fet diodes resistors capacitors; do echo ".include $(KIT_CONTINUOUS)/models_$$part.spice"; done; \
	  echo ".temp $$3"; echo ".param vsup=$$4"; } >$@

# drawn gain core; Magic writes the device cells and the GDS into its working folder
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/gain_core.gds

build/layout/gain_core.gds: layout/gain_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/gain_core.tcl \
	  </dev/null >gain_core.log 2>&1
	@test -s $@ || { echo "no $@, see build/layout/gain_core.log"; exit 1; }

layout-plot: build/layout/gain_core.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/plots/gain_core_layout.png

packages:
	bash scripts/install-packages.sh

test: packages
	tclsh tests/all.tcl

# one bench at the typical corner while designing
$(BENCHES:%=bench-%): bench-%: all
	signoff sim $(CONFIG) $* --corner tt

# the gain-code register's benches need no netlist
$(LOGIC_BENCHES:%=bench-%): bench-%:
	signoff sim $(CONFIG) $* --corner tt

# gain_code through the OpenROAD flow into build/flow, with its slack and violations
flow:
	tclsh flow/gain_code.tcl

# the whole channel at the typical corner, every bench, with the logic and its flow
channel: packages all
	@status=0; for bench in $(BENCHES) $(LOGIC_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || status=1; done; exit $$status

signoff: all
	signoff run $(CONFIG)

# the channel's short benches at the crossings of supply, temperature, process and
# passives, outside CI
crossings: all
	signoff run benches/crossings.toml

# the gain bench's operating points over every process of the kit, 1.62 to 1.98 V and
# -10 to 70 C, with the solver's stepping counted, outside CI
grid: all
	signoff run benches/grid.toml

# The committed tt parameter file of the channel model is the model bench's fit at tt.
# The bench then fails its own comparison with the old file, so its status is not
# taken here; the copy fails if the fit did not finish.
MODEL_RUN := build/signoff/torus_vga.sim.model/spec/model/tt
model-parameters: all
	rm -rf $(MODEL_RUN)
	-signoff sim $(CONFIG) model --corner tt
	cp $(MODEL_RUN)/fitted/torus_vga_parameters.svh model/tt/torus_vga_parameters.svh
	signoff sim $(CONFIG) model --corner tt

# runs behind the datasheet's curves, outside CI, two simulations at a time
DATASHEET_RUNS := build/signoff/datasheet/spec
DATASHEET_PLOTS := linearity:linearity_code63 gain:gain_codes bode:bode_code1 offset:offset_code63 noise:noise_density psrr:supply_rejection wakeup:wakeup

datasheet-runs: all
	signoff run benches/datasheet.toml -j 2

datasheet-plots:
	@command -v gnuplot >/dev/null || { echo "gnuplot is missing, install the Debian package gnuplot-nox"; exit 1; }
	@set -e; for plot in $(DATASHEET_PLOTS); do \
	  echo "tclsh scripts/plots/$${plot%%:*}.tcl $(DATASHEET_RUNS) doc/plots/$${plot#*:}.png"; \
	  tclsh scripts/plots/$${plot%%:*}.tcl $(DATASHEET_RUNS) doc/plots/$${plot#*:}.png; \
	done

clean:
	rm -rf build
