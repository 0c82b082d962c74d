.PHONY: sizing

# the sweep runs three ngspice processes of one thread each for a few minutes
sizing: build/xschem/ota.spice build/xschem/cmfb.spice
	cd sizing && $(PYTHON) run.py
