XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ota cmfb icmfb bias switches
CONFIG := signoff/stelric.toml
PYTHON ?= python3

.PHONY: all setup schematics netlist main test signoff crossings plots clean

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

# the shortest benches once at the crossings that no corner holds, outside CI. The configuration adds the
# crossings as corners and lives under build/, because every configuration in signoff/ is run whole by CI.
CROSSINGS := ss_cold_low,ff_hot_low,ff_cold_high
CROSSING_BENCHES := conversion fullscale_pos fullscale_neg stability startup

crossings: setup all
	@mkdir -p build/crossings
	printf '%s\n' 'include = "$(CONFIG)"' \
	    '[[corner]]' 'name = "ss_cold_low"' 'process = "ss"' 'vdd = 1.62' 'temp = -40' 'res = "low"' 'cap = "low"' \
	    '[[corner]]' 'name = "ff_hot_low"' 'process = "ff"' 'vdd = 1.62' 'temp = 125' 'res = "low"' 'cap = "low"' \
	    '[[corner]]' 'name = "ff_cold_high"' 'process = "ff"' 'vdd = 1.98' 'temp = -40' 'res = "high"' 'cap = "high"' \
	    > build/crossings/crossings.toml
	signoff sim build/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j 2 --out build/crossings/run

# the datasheet's curves, from the folder of the last whole sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/stelric

clean:
	rm -rf build
