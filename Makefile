# amblo build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := cp
SOURCES := bin/amblo $(wildcard lib/amblo/*.tcl) design/sizes.tcl

SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all views layout unit test clean

all: $(SCHEMATICS) $(NETLISTS) layout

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
