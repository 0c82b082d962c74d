MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := ota cmfb icmfb

.PHONY: layout

layout: build/layout/ota_core.gds build/layout/ota_core_schematic.spice

build/layout/ota_core.gds: layout/ota_core.tcl netlist/ota_core.spice $(foreach leaf,$(CORE_LEAVES),analog/$(leaf).tcl)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl > build/layout/magic.log 2>&1 \
	    || { grep -iv '^diagnostic' build/layout/magic.log | tail -n 20; rm -f $@; exit 1; }
	@grep -q 'Error parsing' build/layout/magic.log && { grep 'Error parsing' build/layout/magic.log; rm -f $@; exit 1; } || true

# the drawn core's schematic, its three leaves and the level above them
build/layout/ota_core_schematic.spice: netlist/ota_core.spice $(foreach leaf,$(CORE_LEAVES),build/xschem/$(leaf).spice)
	@mkdir -p build/layout
	cat $(foreach leaf,$(CORE_LEAVES),build/xschem/$(leaf).spice) netlist/ota_core.spice > $@

# the committed picture of the floorplan
doc/ota_core_layout.png: build/layout/ota_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@
