# Wadrota make targets

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/wadrota.toml
CORE := signoff/core.toml
SIM_OUT := build/sim/main
EVM_RUN := $(SIM_OUT)/spec/evm/tt_temp_27.0
MODEL_RUN ?= build/signoff/wadrota/spec/model/tt
VALUES ?= build/signoff/wadrota/spec/values.csv
CROSSINGS := crossings/crossings.toml
CROSSINGS_BENCHES := step bias lobuf lopath biasloop
CROSSINGS_CORNERS := ss_105c_1v62_rchigh,ff_105c_1v62_rclow,ff_105c_1v62_rchigh,ss_m40c_1v62_rclow,ff_105c_1v98_rchigh

.PHONY: sim plots spectrum corner-plot test pytest signoff layout extracted layout-plot flow crossings noise clean

# typical transmit at 27 C and its EVM record, with progress, then the plots
sim: extracted
	rm -rf $(SIM_OUT) && mkdir -p build/sim
	$(SIGNOFF) sim $(CONFIG) tx evm --corner tt --at temp=27 -j 2 --out $(SIM_OUT) > $(SIM_OUT).log 2>&1 & \
	pid=$$!; PYTHONPATH=. $(PYTHON) -m wadrota.follow $(SIM_OUT) $$pid; \
	wait $$pid; status=$$?; cat $(SIM_OUT).log; exit $$status
	$(MAKE) plots

plots:
	PYTHONPATH=. $(PYTHON) -m wadrota.plots $(EVM_RUN) build/plots

# one flip against the transistors, and the model's spectrum, from a model run at tt
spectrum:
	PYTHONPATH=. $(PYTHON) -m wadrota.model_plots $(MODEL_RUN) build/plots

# output power and efficiency at every corner, from a sign-off run
corner-plot:
	PYTHONPATH=. $(PYTHON) -m wadrota.corner_plots $(VALUES) build/plots/power.png

# core layout and its picture
layout:
	$(PYTHON) layout/wadrota_core.py

# Magic's extraction of the core, and the same with its parallel fingers merged, which the benches simulate
extracted: layout
	$(SIGNOFF) extract $(CORE) wadrota_core
	$(PYTHON) layout/merge_parallel.py build/extracted/wadrota_core.spice build/extracted/wadrota_core_merged.spice

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/wadrota_core.gds doc/core_layout.png

# sequencer through the stock OpenROAD flow
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt --out build/sim/flow

# what CI runs
test: pytest extracted signoff

pytest:
	PYTHONPATH=. $(PYTHON) -m pytest -v tests

# run both configurations, and fail if either fails
signoff: extracted
	status=0; \
	$(SIGNOFF) run $(CORE) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# shortest bench of each block at every crossing, outside CI
crossings: extracted
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 -j 3 --out build/crossings

# output phase noise estimate at the three corners, outside CI
noise: layout
	PYTHONPATH=. $(PYTHON) -m wadrota.noise build/noise

clean:
	rm -rf build
