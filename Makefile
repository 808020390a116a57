# Wadrota make targets

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/wadrota.toml
CORE := signoff/core.toml
EVM_RUN := build/signoff/wadrota.sim.evm/spec/evm/tt
CROSSINGS := crossings/crossings.toml
CROSSINGS_BENCHES := step bias lobuf lopath biasloop
CROSSINGS_CORNERS := ss_105c_1v62_rchigh,ff_105c_1v62_rclow,ff_105c_1v62_rchigh,ss_m40c_1v62_rclow,ff_105c_1v98_rchigh

.PHONY: sim plots test pytest signoff layout layout-plot crossings noise clean

# typical transmit run with its plots
sim: layout
	$(SIGNOFF) sim $(CONFIG) tx --corner tt
	$(SIGNOFF) sim $(CONFIG) evm --corner tt
	$(MAKE) plots

plots:
	PYTHONPATH=. $(PYTHON) -m wadrota.plots $(EVM_RUN) build/plots

# core layout and its picture
layout:
	$(PYTHON) layout/wadrota_core.py

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/wadrota_core.gds doc/core_layout.png

# what CI runs
test: pytest layout signoff

pytest:
	PYTHONPATH=. $(PYTHON) -m pytest -v tests

# run both configurations, and fail if either fails
signoff: layout
	status=0; \
	$(SIGNOFF) run $(CORE) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# shortest bench of each block at every crossing, outside CI
crossings: layout
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 -j 3 --out build/crossings

# output phase noise estimate at the three corners, outside CI
noise: layout
	PYTHONPATH=. $(PYTHON) -m wadrota.noise build/noise

clean:
	rm -rf build
