PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl layout extract harvest test pytest signoff sequencer tables logic_leakage plots step_check fine_harvest ontime_step crossings zcd_yield production_trim reset_codes bench_times noise flow logic_delay clean

all: rtl layout

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rtl: build/rtl/sequencer.so build/rtl/harvester_logic.so

# The sequencer runs in ngspice through Verilator, whose d_cosim shim calls the model in the
# simulator's own thread. --x-initial-edge gives the reset edge at time zero that Icarus sees as
# X to 0. vlnggen stops before its link step here, so the shared library is linked below.
# The library is linked under a temporary name and moved into place, because a run that loads
# it while it is written can read a broken file. Each library's top module is NAME_cosim.
build/rtl/%.so:
	rm -rf build/rtl/$*.verilator
	mkdir -p build/rtl/$*.verilator
	cd build/rtl/$*.verilator && ngspice -b vlnggen -- --x-initial-edge --top-module $*_cosim \
	  $(abspath $^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	cd build/rtl/$*.verilator/_obj_dir && g++ --shared verilator_shim.o verilated.o verilated_threads.o \
	  Vlng__ALL.a -pthread -latomic -o $(abspath $@).tmp
	mv -f $@.tmp $@

build/rtl/sequencer.so: rtl/sequencer.sv rtl/packet_counter.sv rtl/sequencer_cosim.sv

# the logic top with its serial port, for the top level's own bench
build/rtl/harvester_logic.so: rtl/sequencer.sv rtl/packet_counter.sv rtl/serial_port.sv rtl/harvester_logic.sv \
  rtl/harvester_logic_cosim.sv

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

# each command bench at its step and at half of it, nominal parts; a missed rule fails the target
STEP_BENCHES ?= harvest zcd ontime
STEP_CORNERS ?= tt fast_hot
step_check: setup rtl extract
	@mkdir -p build/step
	@status=0; \
	for bench in $(STEP_BENCHES); do \
	  for corner in $(STEP_CORNERS); do \
	    for scale in 1 0.5; do \
	      echo "$$bench at $$corner, step scale $$scale"; \
	      SPICE_STEP_SCALE=$$scale signoff sim signoff/harvester.toml $$bench --corner $$corner --samples 0 -j 2 \
	        --out build/step/$$bench-$$corner-$$scale > build/step/$$bench-$$corner-$$scale.log 2>&1; \
	    done; \
	    $(PYTHON) tools/step_check.py $$bench build/step/$$bench-$$corner-1 build/step/$$bench-$$corner-0.5 \
	      || status=1; \
	  done; \
	done; \
	exit $$status

# harvest at a 2 ns cap at every corner, trims at their own step; figures in build/fine/*.log
FINE_STEP_NS ?= 2
fine_harvest: setup rtl extract
	@mkdir -p build/fine
	@for corner in tt slow_cold fast_hot; do \
	  echo "fine harvest at $$corner, $(FINE_STEP_NS) ns cap"; \
	  HARVEST_STEP_NS=$(FINE_STEP_NS) signoff sim signoff/harvester.toml harvest --corner $$corner -j 2 \
	    --out build/fine/harvest-$$corner > build/fine/harvest-$$corner.log 2>&1; \
	  cat build/fine/harvest-$$corner.log; \
	done

# harvest at every corner with the on-time code one step above and below the trimmed code
ontime_step: setup rtl extract
	@mkdir -p build/ontime_step
	@for corner in tt slow_cold fast_hot; do \
	  for offset in -1 1; do \
	    echo "harvest at $$corner, on-time code $$offset from the trimmed code"; \
	    HARVEST_TON_STEP=$$offset signoff sim signoff/harvester.toml harvest --corner $$corner -j 1 \
	      --out build/ontime_step/$$corner$$offset > build/ontime_step/$$corner$$offset.log 2>&1 & \
	  done; \
	done; wait; grep -h -E "^harvest |^row (one_packet|no_missed|holdoff)" build/ontime_step/*.log

# each block's shortest bench at the crossings of the ranges
CROSSINGS := ss_cold_low,ff_hot_low,ff_rc_high,ss_rc_low
crossings: setup rtl extract
	@mkdir -p build/crossings
	signoff sim signoff/crossings/crossings.toml startup ontime_loop hysteretic idle --corner $(CROSSINGS) \
	  --out build/crossings/blocks > build/crossings/blocks.log 2>&1; grep -E "^row" build/crossings/blocks.log
	signoff sim signoff/crossings/crossings.toml zcd --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings/zcd > build/crossings/zcd.log 2>&1; grep -E "^(zcd|row)" build/crossings/zcd.log
	signoff sim signoff/crossings/crossings.toml ontime --corner $(CROSSINGS) --at vin=0.3,0.5 \
	  --out build/crossings/ontime > build/crossings/ontime.log 2>&1; grep -E "^row" build/crossings/ontime.log
	signoff sim signoff/power_stage.toml switches --at vdd=1.6 --out build/crossings/switches \
	  > build/crossings/switches.log 2>&1; grep -E "^(switches|row)" build/crossings/switches.log
# share of detectors that the trim cannot bring into the window, 200 samples at fast_hot
ZCD_YIELD_JOBS ?= 2
zcd_yield: setup rtl extract
	signoff sim signoff/harvester.toml zcd --corner fast_hot --samples 200 -j $(ZCD_YIELD_JOBS) --out build/zcd_yield
	$(PYTHON) -m harvester.trim build/zcd_yield/spec/values.csv signoff/harvester.limits.toml zero_current 200

# production trim of 30 mismatch samples at each process corner from LX alone, then each part's
# codes at 0 C and 1.60 V and at 70 C and 1.95 V; shares inside the windows at the end
PRODUCTION_JOBS ?= 2
production_trim: setup rtl extract
	signoff sim signoff/production/production.toml production --corner tt,slow_cold,fast_hot --samples 30 \
	  -j $(PRODUCTION_JOBS) --out build/production > build/production.log 2>&1; grep -E "^row" build/production.log
	$(PYTHON) -m harvester.production build/production/spec/values.csv signoff/production/production.toml \
	  tt slow_cold fast_hot

# one packet with CONTROL's reset codes at each corner
reset_codes: setup rtl extract
	signoff sim signoff/production/production.toml reset_codes --corner tt,slow_cold,fast_hot \
	  --out build/reset_codes > build/reset_codes.log 2>&1; grep -E "^reset_codes" build/reset_codes.log

# CPU time of each bench at the three corners, for the README
bench_times: setup rtl extract
	JOBS=$(TIMES_JOBS) sh tools/bench_times.sh
TIMES_JOBS ?= 4

sequencer:
	sh benches/sequencer/run.sh

noise:
	sh benches/noise/run.sh

flow:
	sh flow/bench.sh

# the analog decks' logic delay from the SDF files of the last make flow
logic_delay:
	$(PYTHON) -m harvester.logic_delay table build/flow/delay \
	  "$$(sed -n 's/^enable_source = //p' build/flow/timing_slow.log)"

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

# cell types of the synthesized logic in the reset state, for the idle bench; rerun after an RTL change
logic_leakage:
	$(PYTHON) tools/logic_leakage.py

# figures of the datasheet, from the last whole signoff run of the converter's configuration
plots: setup layout
	$(PYTHON) tools/plot_harvest.py build/signoff/harvester/spec/harvest/tt doc/harvest_tt.png
	$(PYTHON) tools/plot_datasheet.py build/signoff/harvester/spec doc
	for gds in $(LAYOUTS); do $(PYTHON) tools/plot_layout.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit 1; done

clean:
	rm -rf build
