# Scrim top-level build
BUILD := build/cmake
JOBS ?= $(shell nproc)

.PHONY: all cpp test lane lane16 model logic cells flow layout-plot check channels plots eyes model-plots wire-plot stepcheck crossed wires txcharge clean

all: cpp

cpp:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j $(JOBS)

test: cpp
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

lane: cpp
	signoff sim signoff/scrim.toml lane --corner tt --at wire_x=1

lane16: cpp
	signoff sim signoff/scrim.toml lane16 --corner tt --at wire_x=1

model: cpp
	signoff sim signoff/scrim.toml model --corner tt --at wire_x=1

logic: cpp
	signoff sim signoff/scrim.toml logic

# cells of the RX wire tile, the RX common part and the TX die after the stock flow's synthesis
cells:
	flow/synth_cells.sh build/flow

# both dies through the stock flow, as the flow bench runs them
FLOW_RUN ?= build/flow_run
flow:
	SIGNOFF_DIR=$(FLOW_RUN) flow/run.sh

# routed RX and TX dies from a flow run (make flow, or the flow bench's folder of the last make check)
layout-plot:
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_RUN) doc/plots/logic_layout.png

# studies outside CI, their results recorded in doc/
stepcheck: cpp
	bench/step_check.sh

crossed: cpp
	bench/crossed.sh

wires: cpp
	bench/wire_loads.sh

txcharge: cpp
	bench/tx_charge.sh

check: test
	signoff run signoff/scrim.toml

# generated netlists and plots, committed with their generators
channels: cpp
	mkdir -p build/channel
	$(BUILD)/channel/scrim_channel --netlists channel/netlists --plot-data build/channel/channel_loss.dat

plots: channels
	gnuplot channel/plot_channel.gp

# eye plots from the lane runs of the last sign-off (make check)
LANE_RUNS ?= build/signoff/scrim/spec/lane
eyes:
	test -s $(LANE_RUNS)/tt/eye.txt && test -s $(LANE_RUNS)/ss/eye.txt
	gnuplot -e "data='$(LANE_RUNS)/tt/eye.txt'; output='doc/plots/eye_typical.png'; heading='Slicer input, long channel with aggressor, tt (schematic)'" measure/plot_eye.gp
	gnuplot -e "data='$(LANE_RUNS)/ss/eye.txt'; output='doc/plots/eye_slow.png'; heading='Slicer input, long channel with aggressor, ss (schematic)'" measure/plot_eye.gp

# training trace and bathtub from the typical model run of the last sign-off (make check)
MODEL_RUN ?= build/signoff/scrim/spec/model/tt
model-plots:
	test -s $(MODEL_RUN)/training_trace.txt && test -s $(MODEL_RUN)/bathtub.txt
	gnuplot -e "trace='$(MODEL_RUN)/training_trace.txt'; bathtub='$(MODEL_RUN)/bathtub.txt'; training_png='doc/plots/training_trace.png'; bathtub_png='doc/plots/bathtub_long.png'; heading='long channel with aggressor, tt (model)'" model/plot_model.gp

# margin scan of the wire-load study, from the figures in doc/plots/wire_loads.txt
wire-plot:
	gnuplot doc/plots/wire_loads.gp

clean:
	rm -rf build
