.PHONY: sizing

# the sweep runs three ngspice processes of one thread each, at two corners, for several minutes
sizing: build/xschem/ota.spice build/xschem/cmfb.spice build/xschem/bias.spice
	cd sizing && $(PYTHON) run.py
