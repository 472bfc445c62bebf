# Scrim

Scrim is one wire of a 16-wire, 12 Gb/s single-ended die-to-die bus for chiplets on an organic package, built at transistor level on the ASAP7 predictive FinFET kit at 0.7 V. The transmitter is a ground-referenced charge-pump driver: flying capacitors of FinFET gates are precharged to the supply on one half of the 6 GHz clock and flipped onto the line on the other, so the line swings about ground and the supply current does not depend on the data. The receiver terminates the line in a common-gate amplifier against a replica leg, equalises it with one source-degenerated CTLE stage, and samples it with two half-rate StrongARM slicers whose offsets are trimmed. A 6 GHz clock is forwarded on its own wire, restored, and delayed per slicer by a coded delay line with an interpolated fine step. The slice reaches a neighbour 10 mm away (2 dB at 6 GHz) and one 40 mm away (8 dB at 6 GHz, with an aggressor at -28 dB). It is a pre-layout design: circuits are hand-written SPICE for ngspice, the logic is SystemVerilog and the channel, measurement and link-model code is C++.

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

RESULTS_TABLE

## Tools

Scrim needs ngspice 45 with OSDI, the ASAP7 kit under `PDK_ROOT`, CMake, a C++17 compiler, FFTW 3 (`libfftw3-dev`), gnuplot (`gnuplot-nox`, for the plots only) and the sign-off command `signoff`. `signoff run signoff/scrim.toml` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, part and fault not met or not built yet.

## Running it

On a fresh machine with the tools above, from the repository root:

| Command | What it does |
|---|---|
| `make lane` | builds the C++ tools and runs the transistor lane at the typical corner, printing its figures |
| `make check` | builds everything, runs the unit tests and runs `signoff run signoff/scrim.toml` whole (the test command of CI, `.ci/run`) |

`make test` runs the C++ unit tests alone, `make channels` regenerates the channel netlists and `make plots` the channel plot.

## Layout

| Folder | Holds |
|---|---|
| analog | one SPICE subcircuit a block |
| bench | ngspice decks and bench scripts, stimulus includes and the lane's codes |
| channel | channel generator, its netlists and plot script |
| measure | raw-file reader, PRBS stimulus, bit comparison, eye and supply energy |
| signoff | the configuration, the copy of the locked limits and the pending list |
| tests | unit tests, tests/cases (inputs written here), tests/fixtures (inputs from elsewhere) |
| doc | design review, design notes, channel and lane notes, plots |
