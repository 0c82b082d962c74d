XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota cmfb icmfb bias switches
CONFIG := signoff/stelric.toml
PYTHON ?= python3

.PHONY: all schematics netlist main test signoff clean

all: netlist rtl

# schematics are typed out from the block descriptions
schematics: $(foreach leaf,$(LEAVES),analog/$(leaf).sch)

analog/%.sch analog/%.sym: analog/%.tcl analog/schgen.tcl
	tclsh analog/schgen.tcl $< analog

netlist: $(foreach leaf,$(LEAVES),build/xschem/$(leaf).spice)

# xschem runs started together need their own undo store and a ~/.xschem folder
build/xschem/%.spice: analog/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/xschem -N $*.spice $(CURDIR)/$<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

-include rtl/rules.mk sizing/rules.mk

main: all
	signoff sim $(CONFIG) conversion --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
