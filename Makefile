PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl layout extract harvest test pytest signoff sequencer tables plots clean zcd_yield

all: rtl layout

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $^

LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(wildcard layout/*.py))

layout: setup $(LAYOUTS)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	$(PYTHON) $< $@

# Magic's extraction of the drawn blocks, with parallel fingers merged for simulation
DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/*.py))

extract: layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	for cell in $(DRAWN); do $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice; done

# whole converter at typical
harvest: setup rtl extract
	signoff sim signoff/harvester.toml harvest --corner tt

# share of detectors that the trim cannot bring into the window, 200 samples at fast_hot
zcd_yield: setup rtl extract
	signoff sim signoff/harvester.toml zcd --corner fast_hot --samples 200 -j 2 --out build/zcd_yield
	$(PYTHON) -m harvester.trim build/zcd_yield/spec/values.csv signoff/harvester.limits.toml zero_current 200

sequencer:
	sh benches/sequencer/run.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl extract
	@for config in $(RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: setup rtl extract pytest signoff

tables:
	$(PYTHON) tables/device_tables.py

# figures of the datasheet, from the last harvest run at typical
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plot_harvest.py build/signoff/harvester.sim.harvest/spec/harvest/tt doc/harvest_tt.png
	for gds in $(LAYOUTS); do $(PYTHON_EXE) tools/plot_layout.py $$gds doc/$$(basename $$gds .gds)_layout.png; done

clean:
	rm -rf build
