# Scrim top-level build
BUILD := build/cmake
JOBS ?= $(shell nproc)

.PHONY: all cpp test lane check clean

all: cpp

cpp:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j $(JOBS)

test: cpp
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

lane: cpp
	signoff sim signoff/scrim.toml lane --corner tt

check: test
	signoff run signoff/scrim.toml

clean:
	rm -rf build
