.PHONY: sizing

# 480 samples at two corners in three ngspice processes of one thread each, about 20 minutes
sizing: build/xschem/ota.spice build/xschem/cmfb.spice build/xschem/bias.spice
	cd sizing && $(PYTHON) run.py
