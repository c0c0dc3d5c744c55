# Wrapper around the CMake build in build/

BUILD := build

.PHONY: all test clean

all: $(BUILD)/CMakeCache.txt
	cmake --build $(BUILD)

$(BUILD)/CMakeCache.txt: CMakeLists.txt tests/CMakeLists.txt
	cmake -S . -B $(BUILD)

test: all
	cd $(BUILD) && ctest --output-on-failure

clean:
	rm -rf $(BUILD)
