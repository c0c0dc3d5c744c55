# bident-ring build, benches and tests

SIGNOFF := signoff
CONFIG := signoff/bident.toml

.PHONY: all setup model test unit signoff loop ring behavioural plots clean

all: model

setup:
	bash tools/setup.sh

model: setup
	$(MAKE) -C model

unit: model
	$(MAKE) -C model test

# main job: the 7 GHz lock at tt on transistors
loop: model
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

ring: setup
	$(SIGNOFF) sim $(CONFIG) ring --corner tt

behavioural: setup
	mkdir -p build/behavioural
	printf 'set num_threads=1\n' > build/behavioural/.spiceinit
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp

signoff: model
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

# PNGs in doc/plots from the ring and loop runs at tt (make ring, make loop)
plots: model
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 tools/plot_tuning.py doc/plots/tuning.png
	python3 tools/plot_lock.py doc/plots/lock.png

clean:
	$(MAKE) -C model clean
	rm -rf build
