XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota cmfb icmfb bias switches
CONFIG := signoff/stelric.toml
PYTHON ?= python3

.PHONY: all setup schematics netlist main test signoff plots clean

all: netlist rtl layout

# packages from the distribution and from the python index, once per build folder
setup: build/setup.done

build/setup.done: requirements.txt
	@mkdir -p build
	apt-get update -qq
	apt-get install -y -qq --no-install-recommends make tcl patch >/dev/null
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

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

-include rtl/rules.mk sizing/rules.mk layout/rules.mk

main: setup all
	signoff sim $(CONFIG) conversion --corner tt

test: setup all
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run $(CONFIG)

# the datasheet's curves, from the folder of the last whole sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/stelric

clean:
	rm -rf build
