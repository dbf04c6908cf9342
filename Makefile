# Neefil build, tests and sign-off

PDK_ROOT ?= /opt/pdk
BUILD := build
NETLIST := $(BUILD)/netlist
CELLS := ota_core mirror_array cmfb cmfb_v1 fine_dac bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
BENCH ?= ac
CORNER ?= tt
# the specification's corners, read from its limits
CORNERS = $(shell $(PYTHON) -c "import tomllib; print(*(c['name'] for c in tomllib.load(open('signoff/neefil.limits.toml', 'rb'))['corner']))")

.PHONY: all generate netlist test sim presets crossings noise-budget model logic flow logic-plot cosim sweep signoff clean

all: netlist

# Regenerate the generated schematics from their scripts
cells/mirror_array.sch cells/mirror_array.sym layout/mirror_array_params.tcl &: cells/mirror_array.py cells/xschem_text.py
	cd cells && $(PYTHON) mirror_array.py

cells/fine_dac.sch cells/fine_dac.sym cells/bias.sch cells/bias.sym: cells/bias_cells.py
	cd cells && $(PYTHON) bias_cells.py

cells/cmfb_v1.sch cells/cmfb_v1.sym: cells/cmfb_variants.py cells/cmfb.sch cells/cmfb.sym
	cd cells && $(PYTHON) cmfb_variants.py

# Regenerate every generated file, schematics and test cases, whatever their dates
generate:
	$(MAKE) --always-make cells/mirror_array.sch layout/mirror_array_params.tcl cells/bias.sch cells/cmfb_v1.sch
	cd tests/cases && $(PYTHON) make_cases.py

# Netlist each leaf cell with xschem
netlist: $(CELLS:%=$(NETLIST)/%.spice)

$(NETLIST)/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(NETLIST) $(BUILD)/xschem_home/.xschem
	cd cells && HOME=$(CURDIR)/$(BUILD)/xschem_home PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 \
	  xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/$(NETLIST) $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit line"; exit 1; }
	@echo "netlisted $*"

# Run the measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Draw the mirror array in Magic (layout/mirror_array.tcl, its sizes from the params file that
# cells/mirror_array.py writes) into build/layout: GDS, .mag, the placement report and Magic's
# flat extraction, whose parallel fingers layout/merge_fingers.py merges into the netlist that
# signoff simulates. Any Magic error fails the target.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout

.PHONY: layout layout-plot
layout: $(LAYOUT)/mirror_array.gds $(LAYOUT)/mirror_array_extracted.spice

$(LAYOUT)/mirror_array.gds $(LAYOUT)/mirror_array_fingers.spice &: layout/mirror_array.tcl layout/mirror_array_params.tcl
	@mkdir -p $(LAYOUT)
	@rm -f $(LAYOUT)/mirror_array.gds $(LAYOUT)/mirror_array_fingers.spice
	@printf '%s\n' 'if {[catch {source layout/mirror_array.tcl} problem]} {puts "MAGIC ERROR: $$problem"; exit 1}' \
	  'quit -noprompt' > $(LAYOUT)/run.tcl
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $(LAYOUT)/run.tcl < /dev/null > $(LAYOUT)/magic.log 2>&1 \
	  || { tail -20 $(LAYOUT)/magic.log; echo "Magic failed; see $(LAYOUT)/magic.log"; exit 1; }
	@if grep -E -i '^(error|unrecognized|unknown|can.t|couldn.t|cannot)|magic error' $(LAYOUT)/magic.log; then \
	  echo "Magic reported an error; see $(LAYOUT)/magic.log"; rm -f $(LAYOUT)/mirror_array.gds; exit 1; fi
	@test -s $(LAYOUT)/mirror_array.gds && test -s $(LAYOUT)/mirror_array_fingers.spice
	@grep '^mirror_array:' $(LAYOUT)/magic.log

$(LAYOUT)/mirror_array_extracted.spice: $(LAYOUT)/mirror_array_fingers.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# A small picture of the layout for the documents
layout-plot: doc/figures/mirror_array_layout.png

doc/figures/mirror_array_layout.png: $(LAYOUT)/mirror_array.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# Measure LU.b and the wide-line spacing on the drawn mirror array
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: kit-rules
kit-rules: $(BUILD)/layout/mirror_array.gds
	$(PYTHON_EXE) layout/kit_rules.py $< --cell mirror_array

# Run one bench at one corner while designing
sim: netlist
	signoff sim signoff/neefil.toml $(BENCH) --corner $(CORNER)

# Record the recovery from outputs preset at vss and at vdd, at every corner
presets: netlist
	@test -n "$(CORNERS)" || { echo "no corners read from signoff/neefil.limits.toml"; exit 1; }
	for corner in $(CORNERS); do \
	  signoff sim signoff/neefil.toml presets --corner $$corner --out $(BUILD)/presets_$$corner || exit 1; \
	done

# Run each block's shortest bench at the crossing corners, outside CI, and print every row
CROSSINGS = $(shell $(PYTHON) -c "import tomllib; print(*(c['name'] for c in tomllib.load(open('benches/crossing_corners.toml', 'rb'))['corner']))")

crossings: netlist layout
	@test -n "$(CROSSINGS)" || { echo "no corners read from benches/crossing_corners.toml"; exit 1; }
	@mkdir -p $(BUILD)/crossings
	status=0; for corner in $(CROSSINGS); do \
	  echo "crossing $$corner"; \
	  signoff sim benches/crossings.toml ota cmfb startup ac --corner $$corner --out $(BUILD)/crossings/$$corner \
	    > $(BUILD)/crossings/$$corner.log 2>&1 || status=1; \
	  signoff sim benches/crossings_array.toml array --samples 0 --corner $$corner --out $(BUILD)/crossings/array_$$corner \
	    > $(BUILD)/crossings/array_$$corner.log 2>&1 || status=1; \
	done; grep -H '^row' $(BUILD)/crossings/*.log; exit $$status

# Print the output noise of each device group at the top code, at tt
noise-budget: netlist layout
	signoff sim signoff/neefil.toml noise_budget --corner tt --out $(BUILD)/noise_budget

# A small picture of the tuning register's routed layout, after make flow
FLOW_GDS ?= $(BUILD)/flow/results/ihp-sg13g2/tune_ctrl/base/6_final.gds

logic-plot:
	$(PYTHON_EXE) layout/plot_layout.py $(FLOW_GDS) doc/figures/tune_ctrl_layout.png

# Compile the Verilog-A OTA model
MODEL := $(BUILD)/model

model: $(MODEL)/ota.osdi

$(MODEL)/ota.osdi: model/ota.va
	@mkdir -p $(MODEL)
	openvaf $< -o $@

# Run the tuning register's self-checking bench, reset test and Verilator runs
logic:
	$(PYTHON) rtl/logic_bench.py $(BUILD)/logic

# Take the tuning register through the OpenROAD flow
flow:
	$(PYTHON) flow/run_flow.py $(BUILD)/flow

# Compile the tuning register for the co-simulation in the whole filter
COSIM := $(BUILD)/cosim

cosim: $(COSIM)/tune_ctrl_cosim.vvp

$(COSIM)/tune_ctrl_cosim.vvp: rtl/tune_ctrl.sv rtl/tune_ctrl_cosim.sv
	@mkdir -p $(COSIM)
	iverilog -g2012 -Wall -s tune_ctrl_cosim -o $@ $^

# Sweep the model over 11 coarse by 16 fine codes at every corner, and write the
# code-to-cutoff table and the model's records into doc/records
sweep: netlist layout model
	@test -n "$(CORNERS)" || { echo "no corners read from signoff/neefil.limits.toml"; exit 1; }
	status=0; for corner in $(CORNERS); do \
	  echo "sweep $$corner"; \
	  signoff sim benches/sweep.toml sweep --corner $$corner --out $(BUILD)/sweep/$$corner \
	    > $(BUILD)/sweep_$$corner.log 2>&1 || status=1; \
	  grep '^row\|sweep' $(BUILD)/sweep_$$corner.log | head -3; \
	done; exit $$status

# Run the whole sign-off
signoff: netlist
	signoff run signoff/neefil.toml

clean:
	rm -rf $(BUILD)
