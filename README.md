# Scrim

Scrim is one wire of a 16-wire, 12 Gb/s single-ended die-to-die bus for chiplets on an organic package, built at transistor level on the ASAP7 predictive FinFET kit at 0.7 V. The transmitter is a ground-referenced charge-pump driver: flying capacitors of FinFET gates are precharged to the supply on one half of the 6 GHz clock and flipped onto the line on the other, so the line swings about ground and the supply charge follows the data far less than a terminated voltage-mode driver's. It is not independent of the data: in the lane run at tt on commit d73aa6e (run folder tx/lane_tt, schematic), each one sent lowers the transmitter's supply charge by 128 to 139 fC of the 1,857 fC that a 6 GHz period draws (-7.17 % a one), mostly because a zero pulls each flying capacitor's bottom plate below ground, where charge leaks into it from ground through its off switches, and the refill pays for it (design notes, Transmitter). The receiver terminates the line in a common-gate amplifier against a replica leg, equalises it with one source-degenerated CTLE stage, and samples it with two half-rate StrongARM slicers whose offsets are trimmed. A 6 GHz clock is forwarded on its own wire, restored, and delayed per slicer by a coded delay line with an interpolated fine step. The slice reaches a neighbour 10 mm away (2 dB at 6 GHz) and one 40 mm away (8 dB at 6 GHz, with an aggressor at -28 dB). It is a pre-layout design: circuits are hand-written SPICE for ngspice, the logic is SystemVerilog and the channel, measurement and link-model code is C++.

## Block diagram

```
 TX die                                                                     RX die
 d[7:0] at 1.5 GHz -> tx_serializer 8:2 -> tx_driver, 8 charge-pump -> pad ==== data line, long ==== pad -> rx_termination -> rx_ctle -+-> rx_slicer even -> rx_sr_latch -> rx_demux -> even[3:0]
                                            segments, 6 GHz 2:1 mux            (aggressor coupled)         (replica leg)   (boost)  +-> rx_slicer odd  -> rx_sr_latch -> rx_demux -> odd[3:0]
 bench 6 GHz -> tx_clock_buffer -> clock_divider x2 (3, 1.5 GHz)                                                                           ^ clock_even       ^ clock_odd_b
             +-> tx_driver, data 1 and 0 -> pad ==== clock line, long ==== pad -> rx_termination -> rx_clock_restore -> rx_clock_buffer -> rx_delay_coarse -> rx_interpolator x2
                                                                                                   (AC coupled)        (one wire's share)   (9 taps)          (delay codes, 7 bits each)
```

The cells are in `analog/`, one block a file. Parents (`tx_driver`, `tx_slice`, `rx_data_lane`, `rx_clock_lane`, `scrim_slice`) instantiate the leaves. The channels are RLGC ladders written by `channel/` (see `doc/channel.rst`).

## Results

The far-end swing, the lane, energy, supply-charge, training, opening and model-agreement figures below are from single-corner runs of the tx and lane benches on commit d73aa6e, the stronger transmitter segment (`signoff sim` on one thread a run, run folders tx/tx_ss_a4, tx/lane_tt, tx/lane_ss and tx/lane_ff, design notes, Transmitter). The CI run of commit 5620244 gave each of them again to the digits shown, and the 16 Gb/s, doubled-wire and planted-fault rows are from that run. The slicer rows are from the CI run of commit badd62e, the first with the drawn slicer trim (design notes, Slicers), and the others from the CI run of commit dcc859c (`bash .ci/run` in a fresh clone with HOME unset, 8 cores). Neither bench of those rows includes the transmitter. The Source column says whether a figure comes from the schematic, the model or the routed layout. `doc/datasheet.rst` has every corner. A short transistor run proves no low error rate, so the error rows give the count of bits compared, and every BER figure is an estimate from the model with 1 mV rms of noise and 1 ps rms of jitter.

| Row of the specification | Limit | Figure | Corner | Source | State |
|---|---|---|---|---|---|
| PRBS7 errors at 12 Gb/s, long channel with aggressor, trained codes | 0 | 0 errors in 288, 288 and 288 bits | tt, ss, ff | schematic | met, on the codes that the logic found on the model at each corner |
| Eye at the slicer input | 40 mV, 0.40 UI | 187.8 mV, 0.92 UI | ss | schematic | met |
| Far-end swing into 50 Ω | 200 mVpp or more | 205.8 mVpp | ss | schematic | met, with the far end in a 50 Ω that does not follow rscale (187.6 mVpp at ss with R and C at -15 %, a crossed corner, open) |
| CTLE boost at 6 GHz, lowest and highest code | 1.0 dB or less, 6.0 dB or more | 0.41 dB, 7.97 dB | ss | schematic | met |
| Slicer offset after trim, worst of 20 samples | 12 mV or less | 1.67 mV (56.6 mV before trim) | ss, worst corner | schematic | met, on the drawn trim (the samples are new draws, since the trim's devices changed) |
| Delay-line range | 1 UI or more | 1.38 UI | ff, worst corner | schematic | met |
| Delay-line largest step | 4 ps or less | 2.46 ps | ss, worst corner | schematic | met |
| Delay line monotonic (smallest step) | 0 ps or more | 0.495 ps | tt, worst corner | schematic | met |
| Energy per bit (data TX, RX, 1/16 of the clock lane) | 1.2 pJ/bit or less | 0.806 pJ/bit | tt | schematic | met (0.773 before the stronger transmitter segment) |
| Reset to trained codes, long and short channel | 100 µs or less | 39.54 and 39.60 µs | tt and ff, worst corners | model | met |
| Opening at an estimated BER of 1e-12, long and short channel | 0.25 UI or more | 0.770 and 0.791 UI | ss, worst corner | model | met |
| A channel beyond reach ends in a reported failure | reported | NO_WINDOW on 120 mm | tt, ss, ff | model | met (80 mm still trains, design notes) |
| Model against transistors, eye height and width | within 20 % | 10.52 % and 1.20 % | ss, worst corner | model and schematic | met |
| Logic bench failures, outputs unknown after reset | 0, 0 | 0 of 17 cases, 0 outputs | | RTL around the model | met. The 17 cases are the ten around the model and the seven of the logic's own training testbench. Among them `prbs31-centres` (every delay and trim of a PRBS31 training within 2 codes of the middle of its eye; it failed with the density rule of 40 to 60 % ones, ten codes 2.5 to 12.5 off) and `verify_first` (errors in verify's first point alone end in VERIFY; the RTL before the mend ended done), both recorded failing on the old RTL in a local build, and `prbs31-restart` and `two-eyes` (design notes) |
| Doubled wire loads on the CTLE outputs and delay taps (wire_x = 2), stretch rows | offset 12 mV at ss; range 1 UI or more, step 4 ps or less | 1.41 mV; 1.80 UI (ff), 3.37 ps (ss) | ss; every corner | schematic | met, and the model's openings at wire_x = 2 are 0.766 UI or more. The transistor eye at wire_x = 2 left CI for `make wires`, whose first run at ss stopped at its operating point (open, `doc/wire_loads.rst`); 175.9 mV and 0.923 UI at ss are from the CI run of 7faa73e, before the stronger transmitter segment |
| PRBS7 errors at 16 Gb/s, long channel, stretch row | 0 | 0 errors in 280 bits | tt | schematic | met, eye 272.4 mV and 0.926 UI at the slicer input (`doc/lane.rst`, 16 Gb/s) |
| Flow slack and routing | no negative slack, 0 violations | tile +8.8 and +7.3 ps, RX die +59.8 and +15.3 ps (the register read a two-cycle path), TX die +76.3 and +19.9 ps, worst setup and hold over slow and fast; 0 violations in each | slow and fast | routed layout, extracted (`doc/flow.rst`) | met, by the `flow` bench in CI |
| Data transmitter's supply charge for each one in a 6 GHz period, reported with no limit | reported | -7.17 % of 1,857 fC at tt, -5.20 % of 1,416 fC at ss, -8.73 % of 2,421 fC at ff | tt, ss, ff | schematic | reported. A one draws less than a zero, mostly because a zero pulls the flying capacitors' bottom plates below ground, where charge leaks into them through their off switches (design notes, Transmitter) |
| Planted faults (circuit to model row, logic, circuit to block row, layout) | each caught | 4 of 4 caught, in 313 s (the logic fault on the wire tile, caught with 10 of 17 cases failed; the slicer trim's two ladder drives swapped, caught by the training time at 999 µs; a flying capacitor's gate on the wrong plate, caught by the far-end swing at ss at 159.7 mVpp; and the tile's wire clock period written in ns, caught by the tile's setup slack after floorplan at -0.353 ns against +0.065 ns) | | | met |

The CI run of commit 5620244, the first with the stronger transmitter segment and the far end of the tx bench in a fixed 50 Ω, ended in SIGNOFF PASS: every row of the specification and every project row in `signoff/scrim.toml` was met (45 of 45) and every planted fault was caught (4 of 4, in 313 s). Before it, the CI runs of commits badd62e, dcc859c, eb165a4 and 3626829 ended in SIGNOFF PASS with 45 of 45 items and 4 of 4 faults, with the far end in 50 Ω times rscale. The slice is not complete for all that. `signoff/pending` still holds the project's own open items, which are not rows of the configuration and which the verdict does not judge: the wire tile over its cell budget (3,427 cells against 3,000), block benches that reach 150 CPU-seconds a corner at some corners (the delay bench took 153.3 at ss with doubled loads and the characterisation 150.7 to 158.2 in three lanes in the CI run of commit 5620244), three crossed corners that miss, the doubled-wire lane at ss and the swallowed clock pulse on a coarse delay-code step, whose registered interpolator is not merged yet. The slicer's trim is now drawn with R-2R ladders of 200 kΩ or less and MOS capacitors (design notes, Slicers). No release has been judged. `signoff run signoff/scrim.toml --release` has not been run, and only the wire tile's cell budget has three recorded attempts (design notes, Open items).

Costs:

| Item | Figure |
|---|---|
| Lane, CPU-seconds a compared bit (both operating points and the transient) | 2.39 at tt, 2.18 at ss, 2.79 at ff and 1.96 for the 16 Gb/s lane at tt in the CI run of commit 5620244 (688.6, 627.7, 802.7 and 549.1 CPU-seconds); 2.88 at tt, 2.60 at ss, 3.20 at ff and 2.28 for the 16 Gb/s lane at tt in the CI run of commit badd62e; 2.03 at tt, 1.87 at ss, 2.28 at ff and 1.69 for the 16 Gb/s lane at tt in the CI run of commit 3626829 (583.6, 537.6, 656.3 and 472.2 CPU-seconds), 2.56, 2.30, 2.86 and 2.09 in that of commit dcc859c, and 2.28, 2.06, 2.56 and 1.92 in that of commit eb165a4, against the architecture's 3.5. Before the lane's transmitter groups were folded and its own operating point left out gmin stepping (`doc/lane.rst`, Cost): 3.06, 2.71, 3.56 and 2.50 in the CI run of commit 9fd650a, and 4.95, 4.48, 5.61 and 4.03 in that of commit b60ca35 on the same circuits and steps, so those figures moved with the machine |
| Block characterisation for the model, CPU-seconds a corner | 143.2, 129.6, 135.7, 122.5, 143.9 and 133.9 in the model bench at tt, tt with wire_x = 2, ss, ss with wire_x = 2, ff and ff with wire_x = 2, and 150.7, 145.4, 158.2 and 156.1 in the lanes at tt, ss and ff and the 16 Gb/s lane, in the CI run of commit 5620244; 151.4, 135.0, 139.4, 132.1, 151.0 and 144.0 in the model bench at tt, tt with wire_x = 2, ss, ss with wire_x = 2, ff and ff with wire_x = 2, and 152.2, 133.9, 167.4 and 142.7 in the lanes at tt, ss and ff and the 16 Gb/s lane, in the CI run of commit dcc859c; 117.8 to 142.9 in every run of that of commit eb165a4, and 110.5 to 135.4 in that of commit 3626829. Before: 130.3 to 187.6 in the CI run of commit 9fd650a (`doc/characterisation.rst`, Cost). Above the architecture's 150 in four runs of the CI run of commit dcc859c (`signoff/pending`, block-bench-cpu) |
| Model bench, CPU-seconds a corner | about 20 for the training and openings, after the characterisation |
| Block benches, CPU-seconds a corner | delay 120.5, 121.9, 140.3, 153.3, 115.3 and 132.3 at tt, tt with wire_x = 2, ss, ss with wire_x = 2, ff and ff with wire_x = 2, and slicer 120.8, 129.5, 124.5 and 128.1 at tt, ss, ff and ss with wire_x = 2, in the CI run of commit 5620244; delay 139.6, 114.0, 135.0, 156.8, 116.2 and 126.0 at tt, tt with wire_x = 2, ss, ss with wire_x = 2, ff and ff with wire_x = 2, and slicer 133.2, 149.8, 139.6 and 124.4 at tt, ss, ff and ss with wire_x = 2, in the CI run of commit dcc859c (delay 114.0 to 156.8, slicer 124.0 to 149.8 over the CI runs of commits eb165a4 and dcc859c; delay 94.5 to 123.2 and slicer 111.7 to 122.3 in that of commit 3626829). The tx and demux decks, which sign-off runs directly, record no CPU there, and their wall times were 91 to 159 and 76 to 111 s in the CI run of commit dcc859c and 68 to 106 and 76 to 82 s in that of commit 3626829 (upper bounds, one thread each). Run alone here: tx 86 to 88, demux 67 to 85 (design notes). Before: delay 238 to 308, slicer 184 to 201, tx 121 to 140 and demux 111 to 128, each run alone on commit 363a5a0 (design notes, each bench's costs) |
| Tile flow bench (`flow_tile`) | 0.7 CPU-minutes in the CI run of commit 3626829, 0.8 and 0.41 GB in that of commit dcc859c (0.7 in that of commit eb165a4), and once more in its fault |
| Flow bench (`flow`, both dies, four threads a die on 8 cores) | 71.9 CPU-minutes and a peak of 7.14 GB in the CI run of commit 3626829, 79.9 and 7.18 GB in that of commit dcc859c, 78.4 and 7.23 GB in that of commit eb165a4 and 80.2 and 7.18 GB in that of commit 9fd650a, with CI's other benches sharing the machine, within the flow's budget of 90 CPU-minutes and 10 GB. Run alone under `signoff sim` on one thread a die (run lead/flow_sim, commit 60d8b6e, before the bench set its own thread count): 85.9 CPU-minutes, 70 minutes of wall time |
| Logic bench | 5.2 minutes of wall time in the CI run of commit dcc859c (from its run folder's file times), the cases around the model 76.3 CPU-s and the training testbench's seven cases 113.7 s of wall time and 70.8 CPU-s. Run alone (`signoff sim signoff/scrim.toml logic`, run logic/final, commit 88c67e6): 5.1 minutes and about 310 CPU-s, 93 of them in the ten cases around the model and 92.5 in the testbench; most of the rest is the generic synthesis of both dies |
| Whole CI run (`.ci/run`) | 35 minutes (2093 s) of wall time and 205 CPU-minutes (12,331 CPU-s: user 12,065 s and system 266 s) for commit 5620244 (`/usr/bin/time -v`, 8 cores, nothing else on the machine, faults 313 s). 38 minutes (2295 s) of wall time and 230 CPU-minutes (13,819 CPU-s: user 13,316 s and system 503 s) for commit badd62e (`/usr/bin/time -v`, 8 cores, nothing else on the machine). 32 minutes (1910 s) of wall time and 180 CPU-minutes (10,799 CPU-s: user 10,372 s and system 428 s, from `/usr/bin/time -v`) on 8 cores for commit 3626829, 36 minutes (2187 s) and 211 CPU-minutes (12,655 CPU-s) for commit dcc859c, and 36 minutes (2146 s) and 201 CPU-minutes (12,031 CPU-s) for commit eb165a4, each with the flow bench, the tile's flow bench and four faults (319, 362 and 376 s), and nothing else on the machine. All three are within the architecture's 240 CPU-minutes for CI with the flow, so a 2-core machine would need about 90 to 105 minutes of CI's 120. Before the cheaper benches: 40 minutes and 250 CPU-minutes for commit 9fd650a; without the flow bench, 49 minutes and 275 CPU-minutes for commit b60ca35, 51 and 268 for commit 7cbbe2e, 42 and 251 for commit c5a3501, 47.5 and 298 for commit cfaa173 |

## Tools

Scrim needs ngspice 45 with OSDI, the ASAP7 kit under `PDK_ROOT`, CMake, a C++17 compiler, FFTW 3 (`libfftw3-dev`), Eigen 3 (`libeigen3-dev`, the channel generator's linear algebra), Catch2 3 (`libcatch2-dev`, the unit tests), Verilator 5 (the link model Verilates the logic as part of the C++ build), Icarus Verilog (the reset test), Yosys with `read_slang` built in (the logic bench synthesises both dies; Debian's `yosys` package lacks `read_slang`, so the one on this machine's PATH is used), gnuplot (`gnuplot-nox`, for the plots only) and the sign-off command `signoff`. `signoff run signoff/scrim.toml` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. That list also holds the project's own open items (keys with no colon: budgets, crossed corners and parts not built yet), which CI prints after the verdict and which a `SIGNOFF PASS` does not clear.

## Running it

On a fresh machine with ngspice, the ASAP7 kit and `signoff` in place, install the packages with `apt-get install make cmake g++ pkgconf libfftw3-dev libeigen3-dev libcatch2-dev gnuplot-nox verilator iverilog yosys`, then from the repository root:

| Command | What it does |
|---|---|
| `make lane` | builds the C++ tools and runs the transistor lane at the typical corner, printing its figures at the end; `build/signoff/scrim.sim.lane/spec/lane/tt_wire_x_1.0/command.log` shows its progress as it runs |
| `make lane16` | runs the transistor lane at 16 Gb/s at the typical corner, with the blocks characterised and the codes trained at that rate |
| `make model` | runs the model bench at the typical corner: the blocks characterised on transistors, then training of both dies on the long, short and 120 mm channels and the opening at an estimated BER of 1e-12; `build/signoff/scrim.sim.model/spec/model/tt_wire_x_1.0/command.log` shows each characterisation step as it starts |
| `make logic` | runs the logic bench: the Icarus reset test, lint and synthesis of both dies, and the self-checking cases around the model |
| `make flow` | runs the flow bench (`flow/run.sh`): the RX die with its sixteen hardened tiles and the TX die, side by side, through the stock flow to routing, printing each design's slack at slow and fast, violations, cells, CPU and peak memory (in CI as the `flow` bench, 79.9 CPU-minutes in the CI run of commit dcc859c) |
| `make layout-plot` | draws `doc/plots/logic_layout.png` from the routed dies of a flow run (`FLOW_RUN`, default `build/flow_run`) |
| `make cells` | counts the cells and registers of the RX wire tile, the RX common part and the TX die after the stock flow's synthesis at CORNER = WC (`flow/synth_cells.sh`, about 2 minutes) |
| `make check` | builds everything, runs the unit tests and runs `signoff run signoff/scrim.toml` whole (the test command of CI, `.ci/run`) |
| `make eyes` | draws `doc/plots/eye_typical.png` and `doc/plots/eye_slow.png` from the lane runs of the last `make check` |
| `make model-plots` | draws `doc/plots/training_trace.png` and `doc/plots/bathtub_long.png` from the typical model run of the last `make check` |
| `make stepcheck` | runs a window of the typical lane at its 2 ps step and at a 1 ps reference side by side and compares the slicer input and the decisions (outside CI, about 11 CPU-minutes on commit 42f36eb) |
| `make wires` | runs the lane at ss, tt and ff and the slicer at tt and ff with doubled wire loads (wire_x = 2), the cells of the wire-load study that CI does not run, each in its own copy of the tree under `build/wires` (outside CI, about 140 CPU-minutes, 45 minutes with four jobs at once). `WIRES_RUNS="lane.ss"` runs a subset |
| `make wire-plot` | draws `doc/plots/wire_loads.png` from the study's figures in `doc/plots/wire_loads.txt` |
| `make crossed` | runs each block's bench at the crossed corners of `bench/studies.toml` (outside CI, about 65 CPU-minutes) |

The C++ unit tests are written on Catch2 3 and run by ctest, in place of our own small harness, and the channel generator does its least squares, fit steps and ABCD cascade with Eigen 3 instead of its own Gauss-Jordan and matrix code, with the committed netlists byte for byte the same. `make test` runs the C++ unit tests alone, `make channels` regenerates the channel netlists and `make plots` the channel plot.

## The lane bench

The lane bench (`bench/lane.sh`) simulates the whole slice on transistors at each corner. PRBS7 words pass through kit buffers into the serializer, then both drivers and pads, the long coupled channel with a PRBS31 aggressor of 240 mVpp at the model's worst phase, the long channel for the forwarded clock, and the receiver down to its demultiplexer outputs. `scrim_lane_measure` compares the bits with a latency search, folds the CTLE outputs into the slicer-input eye, gives each slicer clock's offset from the instant of the eye's greatest height, and integrates the transmitter and receiver supplies in full plus one sixteenth of the clock lane's. Before the transistor run the bench characterises the blocks at its corner, trains both dies on the link model and takes the codes that the logic found for wire 0 (boost, both delays and both trims) and the model's worst aggressor phase. After it, the model folds its own slicer input on the same bits and aggressor, with noise and jitter off, and prints its eye's error against the transistors'. The run starts from the slice's own operating point and uses Gear with a 2 ps largest step and 0.15 fF on every node. `doc/lane.rst` describes the bench, and `doc/crossed_corners.rst` the crossed corners.

## Layout

| Folder | Holds |
|---|---|
| analog | one SPICE subcircuit a block |
| bench | ngspice decks and bench scripts (block characterisation, model, logic and lane among them) and stimulus includes |
| channel | channel generator, its netlists and plot script |
| measure | raw-file reader, PRBS stimulus, bit comparison, eye and supply energy |
| rtl | the logic of both dies in SystemVerilog (the RX die as one wire tile placed sixteen times around a common part), its reset test and its own training testbench (`rtl/README.md`) |
| flow | the stock flow's configuration of each logic design (the RX wire tile under the RX die), the flow bench's script, the slack hook, the layout plot's generator and the script that counts cells |
| model | the link model around the Verilated logic, and the logic bench |
| signoff | the configuration, the copy of the locked limits and the pending list |
| tests | unit tests, tests/cases (inputs written here), tests/faults (the planted faults) |
| doc | datasheet, design review, design notes, channel, lane, characterisation, model and wire-load notes, plots |
