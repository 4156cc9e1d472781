# amblo build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := cp lpf vco pfd div
SOURCES := bin/amblo $(wildcard lib/amblo/*.tcl)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

TABLE_DEVICES := sg13_lv_nmos sg13_lv_pmos
TABLE_STAMPS := $(TABLE_DEVICES:%=build/tables/gmid/%.done)
TABLE_SOURCES := bin/amblo lib/amblo/gmid.tcl lib/amblo/corners.tcl lib/amblo/kit.tcl signoff/pll.limits.toml

# The loop's design point, with the budgets' Kvco until the VCO is sized
LOOP := -fref 100e6 -N 25 -bw 5e6 -pm 60 -kvco 9.5e9 -icp 40e-6
DESIGNS := build/design/loop.tcl build/design/predictions.tcl

# The VCO's sizes and predictions. The schematic's devices already carry the
# kit's pre-layout allowance, so 100 fF of wiring spread over the internal nets
# stands for the extracted cell's wiring.
VCO := -wiring_ff 100
VCO_DESIGNS := build/design/vco.tcl build/design/vco_predictions.tcl

# The PFD from the pump's sizes, and the divider from the VCO's top frequencies
PFD_DESIGNS := build/design/pfd.tcl build/design/pfd_predictions.tcl
DIV_DESIGNS := build/design/div.tcl

.PHONY: all tables design views layout check-guard unit test clean

all: tables design $(SCHEMATICS) $(NETLISTS) layout

# gm/ID tables at every process and temperature, one ngspice worker a core
tables: $(TABLE_STAMPS)

build/tables/gmid/%.done: $(TABLE_SOURCES)
	bin/amblo gmid -dev $* -L 0.13:10 -out build/tables/gmid
	touch $@

# Loop filter and predictions, rebuilt from the tables
design: $(DESIGNS) $(VCO_DESIGNS) $(PFD_DESIGNS) $(DIV_DESIGNS)

$(DESIGNS) &: $(TABLE_STAMPS) $(SOURCES)
	bin/amblo loop $(LOOP) -out build/design

$(VCO_DESIGNS) &: $(TABLE_STAMPS) $(SOURCES) benches/vco.sp
	bin/amblo size vco $(VCO) -out build/design

$(PFD_DESIGNS) &: $(TABLE_STAMPS) $(SOURCES) benches/pfd.sp design/sizes.tcl
	bin/amblo size pfd -out build/design

$(DIV_DESIGNS): $(TABLE_STAMPS) $(SOURCES) build/design/vco_predictions.tcl
	bin/amblo size div -vco build/design/vco_predictions.tcl -out build/design

# Schematic and netlist come from one amblo run, each cell from its sizes
build/xschem/cp.sch build/netlist/cp.spice &: $(SOURCES) design/sizes.tcl
	bin/amblo emit -cell cp -sizes design/sizes.tcl -xschem build/xschem -netlist build/netlist

build/xschem/lpf.sch build/netlist/lpf.spice &: $(SOURCES) design/loop.tcl
	bin/amblo emit -cell lpf -sizes design/loop.tcl -xschem build/xschem -netlist build/netlist

build/xschem/vco.sch build/netlist/vco.spice &: $(SOURCES) design/vco.tcl
	bin/amblo emit -cell vco -sizes design/vco.tcl -xschem build/xschem -netlist build/netlist

build/xschem/pfd.sch build/netlist/pfd.spice &: $(SOURCES) design/pfd.tcl
	bin/amblo emit -cell pfd -sizes design/pfd.tcl -xschem build/xschem -netlist build/netlist

build/xschem/div.sch build/netlist/div.spice &: $(SOURCES) design/div.tcl
	bin/amblo emit -cell div -sizes design/div.tcl -xschem build/xschem -netlist build/netlist

# Copy the generated design files over the committed ones, then the
# schematics, which are emitted from the committed design files
views: $(DESIGNS) $(VCO_DESIGNS) $(PFD_DESIGNS) $(DIV_DESIGNS)
	cp $(DESIGNS) $(VCO_DESIGNS) $(PFD_DESIGNS) $(DIV_DESIGNS) design/
	$(MAKE) $(SCHEMATICS)
	mkdir -p xschem
	cp $(SCHEMATICS) xschem/

layout:
	@test -f layout/Makefile || { echo "make: layout/Makefile is missing, the layout can't be built"; exit 1; }
	$(MAKE) -f layout/Makefile

# The VCO's guard ring must close around every device; GUARD_CELL and
# GUARD_PATH name another cell and folder
check-guard:
	@mkdir -p build
	@$(MAGIC) layout/check_guard.tcl < /dev/null > build/guard.log 2>&1; status=$$?; grep '^check-guard:' build/guard.log; \
	test $$status -eq 0 && grep -q '^check-guard: PASS$$' build/guard.log || { echo "check-guard: FAIL: the guard ring check did not pass, see build/guard.log"; exit 1; }

unit:
	tclsh tests/all.tcl

# Run the steps in order, also under make -j
test:
	$(MAKE) unit
	$(MAKE) all
	signoff run signoff/pll.toml

clean:
	rm -rf build
