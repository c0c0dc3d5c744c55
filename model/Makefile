# Wrapper around the CMake build in build/

BUILD := build

.PHONY: all test clean params

all: $(BUILD)/CMakeCache.txt
	cmake --build $(BUILD)

$(BUILD)/CMakeCache.txt: CMakeLists.txt tests/CMakeLists.txt
	cmake -S . -B $(BUILD)

test: all
	cd $(BUILD) && ctest --output-on-failure

# Model parameters at tt, ss and ff for the logic bench (long: a fit per corner)
params: all
	python3 make_params.py $(if $(FROM),--from-run $(FROM))

clean:
	rm -rf $(BUILD)
