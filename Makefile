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

.PHONY: all generate netlist test sim presets signoff clean

all: netlist

# Regenerate the generated schematics from their scripts
cells/mirror_array.sch cells/mirror_array.sym: cells/mirror_array.py cells/xschem_text.py
	cd cells && $(PYTHON) mirror_array.py

cells/fine_dac.sch cells/fine_dac.sym cells/bias.sch cells/bias.sym: cells/bias_cells.py
	cd cells && $(PYTHON) bias_cells.py

cells/cmfb_v1.sch cells/cmfb_v1.sym: cells/cmfb_variants.py cells/cmfb.sch cells/cmfb.sym
	cd cells && $(PYTHON) cmfb_variants.py

# Regenerate every generated file, schematics and test cases, whatever their dates
generate:
	$(MAKE) --always-make cells/mirror_array.sch cells/bias.sch cells/cmfb_v1.sch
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

# Run the whole sign-off
signoff: netlist
	signoff run signoff/neefil.toml

clean:
	rm -rf $(BUILD)
