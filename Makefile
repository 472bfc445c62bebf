# Scrim top-level build
BUILD := build/cmake
JOBS ?= $(shell nproc)

.PHONY: all cpp test lane check channels plots eyes stepcheck crossed clean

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

# eye plots from the lane runs of the last sign-off (make check)
LANE_RUNS ?= build/signoff/scrim/spec/lane
eyes:
	test -s $(LANE_RUNS)/tt/eye.txt && test -s $(LANE_RUNS)/ss/eye.txt
	gnuplot -e "data='$(LANE_RUNS)/tt/eye.txt'; output='doc/plots/eye_typical.png'; heading='Slicer input, long channel with aggressor, tt (schematic)'" measure/plot_eye.gp
	gnuplot -e "data='$(LANE_RUNS)/ss/eye.txt'; output='doc/plots/eye_slow.png'; heading='Slicer input, long channel with aggressor, ss (schematic)'" measure/plot_eye.gp

clean:
	rm -rf build
