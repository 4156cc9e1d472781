# Layout build, run from the project root as $(MAKE) -f layout/Makefile

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

LIBRARY := $(wildcard layout/lib/*.tcl)
SIZES := design/sizes.tcl $(wildcard lib/amblo/*.tcl)

.PHONY: layout
layout: build/gds/cp.gds build/gds/lpf.gds build/gds/vco.gds build/gds/pfd.gds build/gds/div.gds

# Magic writes the views and a raw GDS; the fix adds the rppd layers. The GDS
# goes in place only when both steps worked.
build/gds/cp.gds: layout/cp.tcl layout/fix_gds.py $(LIBRARY) $(SIZES)
	@echo "layout: building cp"
	@rm -f $@ build/gds/cp.magic.gds build/gds/cp.fixed.gds
	@mkdir -p build/gds build/mag
	$(MAGIC) layout/cp.tcl < /dev/null > build/mag/cp.log 2>&1 || { grep '^layout:' build/mag/cp.log; tail -n 3 build/mag/cp.log; echo "layout: magic failed, see build/mag/cp.log"; exit 1; }
	@grep '^layout:' build/mag/cp.log
	@test -s build/gds/cp.magic.gds || { echo "layout: magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py build/gds/cp.magic.gds build/gds/cp.fixed.gds
	@mv build/gds/cp.fixed.gds $@
	@rm -f build/gds/cp.magic.gds
	@echo "layout: wrote $@"

# The filter takes its sizes from design/loop.tcl, which amblo loop writes
build/gds/lpf.gds: layout/lpf.tcl layout/fix_gds.py layout/lib/draw.tcl layout/lib/devices.tcl design/loop.tcl $(wildcard lib/amblo/*.tcl)
	@echo "layout: building lpf"
	@rm -f $@ build/gds/lpf.magic.gds build/gds/lpf.fixed.gds
	@mkdir -p build/gds build/mag/lpf
	$(MAGIC) layout/lpf.tcl < /dev/null > build/mag/lpf.log 2>&1 || { grep '^layout:' build/mag/lpf.log; tail -n 3 build/mag/lpf.log; echo "layout: magic failed, see build/mag/lpf.log"; exit 1; }
	@grep '^layout:' build/mag/lpf.log
	@test -s build/gds/lpf.magic.gds || { echo "layout: magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py build/gds/lpf.magic.gds build/gds/lpf.fixed.gds
	@mv build/gds/lpf.fixed.gds $@
	@rm -f build/gds/lpf.magic.gds
	@echo "layout: wrote $@"

# The VCO takes its sizes from design/vco.tcl, which amblo size vco writes
build/gds/vco.gds: layout/vco.tcl layout/fix_gds.py $(LIBRARY) design/vco.tcl $(wildcard lib/amblo/*.tcl)
	@echo "layout: building vco"
	@rm -f $@ build/gds/vco.magic.gds build/gds/vco.fixed.gds
	@mkdir -p build/gds build/mag/vco
	$(MAGIC) layout/vco.tcl < /dev/null > build/mag/vco.log 2>&1 || { grep '^layout:' build/mag/vco.log; tail -n 3 build/mag/vco.log; echo "layout: magic failed, see build/mag/vco.log"; exit 1; }
	@grep '^layout:' build/mag/vco.log
	@test -s build/gds/vco.magic.gds || { echo "layout: magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py build/gds/vco.magic.gds build/gds/vco.fixed.gds
	@mv build/gds/vco.fixed.gds $@
	@rm -f build/gds/vco.magic.gds
	@echo "layout: wrote $@"

# The PFD and the divider take their sizes from design/pfd.tcl and design/div.tcl
build/gds/pfd.gds build/gds/div.gds: build/gds/%.gds: layout/%.tcl layout/fix_gds.py $(LIBRARY) design/%.tcl $(wildcard lib/amblo/*.tcl)
	@echo "layout: building $*"
	@rm -f $@ build/gds/$*.magic.gds build/gds/$*.fixed.gds
	@mkdir -p build/gds build/mag/$*
	$(MAGIC) layout/$*.tcl < /dev/null > build/mag/$*.log 2>&1 || { grep '^layout:' build/mag/$*.log; tail -n 3 build/mag/$*.log; echo "layout: magic failed, see build/mag/$*.log"; exit 1; }
	@grep '^layout:' build/mag/$*.log
	@test -s build/gds/$*.magic.gds || { echo "layout: magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py build/gds/$*.magic.gds build/gds/$*.fixed.gds
	@mv build/gds/$*.fixed.gds $@
	@rm -f build/gds/$*.magic.gds
	@echo "layout: wrote $@"
