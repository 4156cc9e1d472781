# amblo build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := cp
SOURCES := bin/amblo $(wildcard lib/amblo/*.tcl) design/sizes.tcl

SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

TABLE_DEVICES := sg13_lv_nmos sg13_lv_pmos
TABLE_STAMPS := $(TABLE_DEVICES:%=build/tables/gmid/%.done)
TABLE_SOURCES := bin/amblo lib/amblo/gmid.tcl lib/amblo/corners.tcl lib/amblo/kit.tcl signoff/pll.limits.toml

.PHONY: all tables views layout unit test clean

all: tables $(SCHEMATICS) $(NETLISTS) layout

# gm/ID tables at every process and temperature, one ngspice worker a core
tables: $(TABLE_STAMPS)

build/tables/gmid/%.done: $(TABLE_SOURCES)
	bin/amblo gmid -dev $* -L 0.13:10 -out build/tables/gmid
	touch $@

# Schematic and netlist come from one amblo run
build/xschem/%.sch build/netlist/%.spice &: $(SOURCES)
	bin/amblo emit -cell $* -sizes design/sizes.tcl -xschem build/xschem -netlist build/netlist

views: $(SCHEMATICS)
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
