# bident-ring build, benches and tests

SIGNOFF := signoff
CONFIG := signoff/bident.toml

# ngspice workers of one bench run from make, where it has the machine to itself;
# signoff run keeps the default of one a bench instance
loop ring model-bench: export BIDENT_WORKERS ?= 4

.PHONY: all setup model test unit signoff loop ring model-bench logic params behavioural plots jitter-check logic-layout wire-loads crossings clean

all: model

setup:
	bash tools/setup.sh

model: setup
	$(MAKE) -C model

unit: model
	$(MAKE) -C model test

# main job: the 7 GHz lock at tt on transistors, with the model's agreement
loop: model
	python3 tools/follow_bench.py loop --corner tt --need step_ps wander_ps spur_dbc power_mw

ring: setup
	python3 tools/follow_bench.py ring --corner tt --need fmin_ghz fmax_ghz overlap_pct

model-bench: model
	python3 tools/follow_bench.py model --corner tt --need lock_time_us bw_min_mhz bw_max_mhz peaking_db

logic: model
	python3 tools/follow_bench.py logic --corner tt --need failures cases unknown_outputs

# parameter sets of the logic bench, fitted at tt, ss and ff (long: one fit a corner)
params: model
	$(MAKE) -C model params

signoff: model
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

behavioural: setup
	mkdir -p build/behavioural
	printf 'set num_threads=1\n' > build/behavioural/.spiceinit
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp

# Layout step: the whole sign-off again with every wire load doubled, then
# doc/wire_loads.rst against the last run at the specified loads (make signoff).
# Name both runs, e.g. SINGLE_RUN="the sign-off run of commit abc1234".
# The doubled run may fail rows, so its verdict does not stop the table.
wire-loads: model
	@test -n "$(SINGLE_RUN)" -a -n "$(DOUBLE_RUN)" || { echo "set SINGLE_RUN and DOUBLE_RUN"; exit 2; }
	-$(SIGNOFF) run $(CONFIG) -D wire=2 --out build/signoff/bident-wire2
	python3 tools/wire_loads.py --single-run "$(SINGLE_RUN)" --double-run "$(DOUBLE_RUN)"

# PNGs in doc/plots from the ring and loop runs at tt (make ring, make loop) and the
# model's parameter sets in tests/cases
plots: model
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 tools/plot_tuning.py doc/plots/tuning.png
	python3 tools/plot_lock.py doc/plots/lock.png
	python3 tools/plot_bandwidth.py doc/plots/bandwidth.png
	python3 tools/plot_jitter.py $(JITTER_RUNS)

# The jitter estimate against a transient of the free-running ring with seeded noise
# currents, from the jitter bench's run at tt (signoff sim ... jitter --corner tt).
# Not part of CI.
JITTER_RUNS ?= build/signoff/bident.sim.jitter/spec/jitter
jitter-check: model
	python3 benches/jitter_bench.py --check $(JITTER_RUNS)/tt

# Each block's shortest bench and the model at the specification's crossings, into
# doc/crossings_figures.rst and doc/crossings.json; not part of CI. BENCHES picks some
# (e.g. BENCHES="cp pfd") and merges them into the table. The loop runs at slow_cold
# only, last; LOOP_RUN names the point folder of a loop run made elsewhere.
# CROSSINGS_SLOTS ngspice processes run at once (the loop takes them all).
CROSSINGS_BENCHES = model ring viwin jitter cp pfd div leak loop
CROSSINGS_SLOTS ?= 6
crossings: model
	python3 tools/crossings.py --slots $(CROSSINGS_SLOTS) --benches $(or $(BENCHES),$(CROSSINGS_BENCHES)) $(if $(LOOP_RUN),--loop-run $(LOOP_RUN))

# the logic through the stock OpenROAD flow, and doc/plots/logic_layout.png from it
PYTHON_EXE ?= python3
logic-layout:
	bash flow/run.sh build/flow
	$(PYTHON_EXE) tools/plot_layout.py doc/plots/logic_layout.png build/flow

clean:
	$(MAKE) -C model clean
	rm -rf build
