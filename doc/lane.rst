Transistor lane
===============

The lane bench carries PRBS7 through the whole slice on transistors: the serializer, the data and clock drivers, both pads, the long coupled channel with its aggressor, the long channel for the forwarded clock, and the receiver with its clock path down to the demultiplexer outputs. It is the command bench ``lane`` (``bench/lane.sh``) and runs at every corner under signoff.

The slice
---------

``analog/scrim_slice.sp`` holds one data wire and the forwarded clock. The channel nets are ports, so the bench places the channels between them.

==================  ======================================================================================
Part                Contents
==================  ======================================================================================
``tx_slice``        clock buffer, dividers, serializer, data driver and clock driver
``rx_bias``         the receiver's shared bias
``rx_clock_lane``   pad, termination, clock restore, word-clock dividers and the other fifteen wires' clock shares
``rx_data_lane``    pad, termination, CTLE, clock share, coarse line, two interpolators, slicers, latches, dividers and demultiplexers
==================  ======================================================================================

The even slicer samples on its interpolator's clock and the odd one on its interpolator's complement, a half period later. The wire's dividers run on the even clock. The odd demultiplexer retimes on the falling edge of the odd interpolator's true output, which is the edge on which the odd slicer decides, so it takes the decision before, which its latch holds. In each word slot the odd bit was therefore sent first, and the comparison reads the outputs in the order ``odd0, even0, odd1, even1, ...``.

The slice has three supplies so that energy can be split as the specification asks.

===============  ===========================================================  ======
Supply           Feeds                                                        Weight
===============  ===========================================================  ======
``vdd_tx``       clock buffer, dividers, serializer and data driver            1
``vdd_rx``       the data wire's receiver and the shared bias                 1
``vdd_clock``    clock driver and the whole clock lane with its trunk         1/16
===============  ===========================================================  ======

The transmitter's clock buffer and dividers, the bias and the wire's own clock share serve more than one wire, but they are counted in full.

Stimulus
--------

The bench clock is 6 GHz through 50 Ω with 15 ps edges. The PRBS7 words (seed 0x7f) come from ``scrim_stimulus`` as 8-bit parallel PWL sources at 1.5 GHz, each through a kit buffer (``BUFx2_ASAP7_75t_L``, converted from the kit's CDL at run time) on a bench supply. The serializer captures a word on the rising edge of ``clock_1p5``, which at the typical corner comes 66 ps after a bench clock edge, and the words change half a word period ahead of it, so setup and hold are both near 330 ps. The transmitter's reset is released between bench clock edges and fixes the dividers' phase.

The aggressor is a bench source of 480 mVpp EMF through 50 Ω (240 mVpp on the line) with 15 ps edges, carrying PRBS31 from the fixed seed 0x2b5c93e1. Both its ends carry 150 fF and 50 Ω. Its edges fall half a UI after the data line's, so its far-end pulses land near the victim's eye centre. The worst aggressor phase is left to the model.

The demultiplexer outputs, the wire clock, the word clock and the transmitter's ``clock_1p5`` each drive a kit buffer, which stands for the logic's input.

Codes
-----

The boost is the register default, code 9. The delay and trim codes for each corner are in ``bench/lane_codes.txt``. With no mismatch in the models the trims are 0. The delay codes are to be set from the delay bench's code table and one lane run at the corner: the lane run gives the time at which the eye at the slicer input is widest and the time of each slicer's clock edge, and the code table gives the code that moves the edge there. The table still holds the reset value 64 at every corner, because no transistor run has completed yet.

Measurement
-----------

``scrim_lane_measure`` reads the raw file. It samples the demultiplexer outputs on the rising edge of the wire clock, half a word period after they change, and searches for the latency at which the received bits match those sent. It folds the CTLE outputs (the slicer input) on the bit clock for the eye height and width, and integrates the three supply currents over 28 words of steady traffic for the energy per bit. The bench prints ``errors``, ``bits``, ``latency``, ``eye_height_mv``, ``eye_width_ui`` and ``energy_pj_per_bit``.

Starting the run
----------------

ngspice finds no operating point for the whole slice. The transmitter, the bias and the clock lane each converge alone, so the bench takes their operating points as the initial condition and starts the data wire's receiver from zero. The receiver's reset is held until 4 ns, by which time the forwarded clock runs, because a divider whose clock sits at mid-rail behaves as a ring oscillator. The run uses KLU, Gear integration and a 1 ps largest step. With a 5 ps largest step every attempt stopped with "timestep too small" between 1.0 and 1.9 ns.

Status
------

The bench has not yet completed a transistor run, so the slice has no lane figures yet, and the rows ``lane_typ_errors``, ``lane_bits``, ``lane_errors``, ``eye_height_mv``, ``eye_width_ui`` and ``energy_pj_per_bit`` stay open. The delay codes in ``bench/lane_codes.txt`` are the reset values, not yet centred.

A whole-slice run costs about 40 ms of CPU a Newton iteration for its roughly 3500 BSIM-CMG devices. With the 1 ps largest step that is near 145 CPU-seconds for each nanosecond simulated, so the 31 ns run of 336 bits takes about 75 CPU-minutes, or 13 CPU-seconds a bit. That is far above the one CPU-second a bit of the plan's CPU budget. Under signoff the bench has 60 minutes, so in CI it is stopped before the run completes, and the lane rows fail there as listed.

Before the transistor blocks were in, the bench's stimulus, channel, comparison and eye code were checked on stand-ins in a scratch folder (schematic only for the front end):

============================================================  ======  ====  ==========  =========
Run (typical corner, long coupled channel, aggressor)         Errors  Bits  Eye height  Eye width
============================================================  ======  ====  ==========  =========
Ideal transmitter and sampler, no CTLE                        0       304   80 mV       0.76 UI
Ideal transmitter and sampler, transistor front end, code 9   0       304   179 mV      0.96 UI
============================================================  ======  ====  ==========  =========

These are not figures of the slice. They show that the stimulus, the channels and the measurement work together.
