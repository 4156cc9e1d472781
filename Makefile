# amblo build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := cp lpf
SOURCES := bin/amblo $(wildcard lib/amblo/*.tcl)

SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

TABLE_DEVICES := sg13_lv_nmos sg13_lv_pmos
TABLE_STAMPS := $(TABLE_DEVICES:%=build/tables/gmid/%.done)
TABLE_SOURCES := bin/amblo lib/amblo/gmid.tcl lib/amblo/corners.tcl lib/amblo/kit.tcl signoff/pll.limits.toml

# The loop's design point, with the budgets' Kvco until the VCO is sized
LOOP := -fref 100e6 -N 25 -bw 5e6 -pm 60 -kvco 9.5e9 -icp 40e-6
DESIGNS := build/design/loop.tcl build/design/predictions.tcl

.PHONY: all tables design views layout unit test clean

all: tables design $(SCHEMATICS) $(NETLISTS) layout

# gm/ID tables at every process and temperature, one ngspice worker a core
tables: $(TABLE_STAMPS)

build/tables/gmid/%.done: $(TABLE_SOURCES)
	bin/amblo gmid -dev $* -L 0.13:10 -out build/tables/gmid
	touch $@

# Loop filter and predictions, rebuilt from the tables
design: $(DESIGNS)

$(DESIGNS) &: $(TABLE_STAMPS) $(SOURCES)
	bin/amblo loop $(LOOP) -out build/design

# Schematic and netlist come from one amblo run, each cell from its sizes
build/xschem/cp.sch build/netlist/cp.spice &: $(SOURCES) design/sizes.tcl
	bin/amblo emit -cell cp -sizes design/sizes.tcl -xschem build/xschem -netlist build/netlist

build/xschem/lpf.sch build/netlist/lpf.spice &: $(SOURCES) design/loop.tcl
	bin/amblo emit -cell lpf -sizes design/loop.tcl -xschem build/xschem -netlist build/netlist

# Copy the generated design files over the committed ones, then the
# schematics, which are emitted from the committed design files
views: $(DESIGNS)
	cp $(DESIGNS) design/
	$(MAKE) $(SCHEMATICS)
	mkdir -p xschem
	cp $(SCHEMATICS) xschem/

layout:
	@test -f layout/Makefile || { echo "make: layout/Makefile is missing, the layout can't be built"; exit 1; }
	$(MAKE) -f layout/Makefile

unit:
	tclsh tests/all.tcl

# Run the steps in order, also under make -j
test:
	$(MAKE) unit
	$(MAKE) all
	signoff run signoff/pll.toml

clean:
	rm -rf build
