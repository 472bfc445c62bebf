# Scrim top-level build
BUILD := build/cmake
JOBS ?= $(shell nproc)

.PHONY: all cpp test lane check channels plots stepcheck crossed clean

all: cpp

cpp:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j $(JOBS)

test: cpp
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

lane: cpp
	signoff sim signoff/scrim.toml lane --corner tt --at wire_x=1

# studies outside CI, their results recorded in doc/
stepcheck: cpp
	bench/step_check.sh

crossed: cpp
	bench/crossed.sh

check: test
	signoff run signoff/scrim.toml

# generated netlists and plots, committed with their generators
channels: cpp
	$(BUILD)/channel/scrim_channel --netlists channel/netlists --plot-data build/channel/channel_loss.dat

plots: channels
	gnuplot channel/plot_channel.gp

clean:
	rm -rf build
