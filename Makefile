PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl harvest test pytest signoff sequencer tables plots clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $^

# whole converter at typical
harvest: setup rtl
	signoff sim signoff/harvester.toml harvest --corner tt

sequencer:
	sh benches/sequencer/run.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: setup rtl pytest signoff

tables:
	$(PYTHON) tables/device_tables.py

# figures of the datasheet, from the last harvest run at typical
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plot_harvest.py build/signoff/harvester.sim.harvest/spec/harvest/tt doc/harvest_tt.png

clean:
	rm -rf build
