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

The even slicer samples on its interpolator's clock and the odd one on its interpolator's complement, a half period later. The wire's dividers run on the even clock. The odd decision is taken on the rising edge of the odd interpolator's true output, half a period after the odd slicer decides, and the odd demultiplexer retimes it on the falling edge of the even clock, with the even decision made half a period before. In each word slot the odd bit was therefore sent first, and the comparison reads the outputs in the order ``odd0, even0, odd1, even1, ...``.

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

The aggressor is a bench source of 480 mVpp EMF through 50 Ω (240 mVpp on the line) with 15 ps edges, carrying PRBS31 from the fixed seed 0x2b5c93e1. Both its ends carry 150 fF and 50 Ω. Its phase is the model's worst (Codes, below).

The demultiplexer outputs, the wire clock, the word clock and the transmitter's ``clock_1p5`` each drive a kit buffer, which stands for the logic's input. The logic's 8:16 stage pairs the demultiplexer outputs in time order (``rtl/README.md``).

Codes
-----

The lane runs on the codes that the logic found on the model at the same corner. The bench first characterises the blocks (``bench/characterise.sh``, ``doc/characterisation.rst``), then runs the model bench's training of both dies (``scrim_model bench``, ``doc/model.rst``) and takes wire 0's boost, delay and trim codes on the long channel, since wire 0 stands for this slice and has no skew and no offset of its own. The boost is the register default, code 9. The trims come from the threshold step with PRBS running, so they are not always 0 although the models have no mismatch.

The aggressor runs at the model's worst phase, the launch phase within a UI that gives the smallest eye height on wire 0 with noise and jitter off. Data bit 0 leaves on the bench clock edge at 1.6075 ns (the serializer sends d0 of the first word three clock periods after the edge that captured it), and the aggressor starts at that phase after a launch edge, five UI earlier so that it runs before the first word. The lane prints ``even_offset_ps`` and ``odd_offset_ps``, the mean time of each slicer's deciding edge after the centre of the eye at the slicer input (positive when the clock is late), which shows how well the model placed the clocks.

Measurement
-----------

``scrim_lane_measure`` reads the raw file. It samples the demultiplexer outputs on the rising edge of the wire clock, half a word period after they change, and searches for the latency at which the received bits match those sent. It folds the CTLE outputs (the slicer input) on the bit clock for the eye height and width, gives each slicer clock's offset from the instant of the eye's greatest height, and integrates the three supply currents over the steady words for the energy per bit. The first 24 bits sent are left out of the comparison and the eye. The bench prints ``errors``, ``bits``, ``latency``, ``eye_height_mv``, ``eye_width_ui``, ``even_offset_ps``, ``odd_offset_ps``, ``energy_pj_per_bit``, ``cpu_seconds`` and ``cpu_seconds_per_bit``. The CPU time is the user and system time of the three ngspice runs of the lane itself (both partial operating points and the transient), taken by the shell, over the bits compared. It leaves out the characterisation and the model, which cost about 4 CPU-minutes more.

Model against transistors
-------------------------

After the comparison the bench runs ``scrim_model compare`` on wire 0 alone: the same boost, the data bits of ``sent.bits`` and the aggressor's PRBS31 from the same seed and phase, with noise and jitter off. It folds the model's slicer input with the same eye measurement and prints ``model_eye_height_mv`` and ``model_eye_width_ui`` with their errors against the transistors, ``model_eye_height_error_pct`` and ``model_eye_width_error_pct``, which the specification holds within 20 % at every corner.

Starting the run
----------------

The whole slice has no operating point from scratch. The bench first solves two partial operating points with each line end held by 50 Ω and both resets asserted: the transmitter, the bias and the clock lane, and then the data lane's front end and clock path on the bias and clock levels of the first. Their levels become node sets for the slice's own operating point, which then converges by source stepping at every corner with 1 GΩ on every node (``.option rshunt=1e9``, a nanoamp at most a node). The slicers, SR latches, dividers and demultiplexers get no node set, because their storage loops settle at metastable points. Initial conditions with ``uic`` are no substitute, because they cannot set the models' internal nodes (design notes, Lane). The transmitter's reset is released at 1.03 ns and the receiver's at 2 ns, once the forwarded clock runs, because a divider whose clock sits at mid-rail behaves as a ring oscillator.

The run uses KLU, Gear integration, a 2 ps largest step and 0.15 fF on every node (``.option cshunt=0.15f`` in the sign-off options). With a 5 ps largest step the Newton solve at a divider edge runs off the rails and the time step collapses (design notes, Lane). ``make stepcheck`` checks the 2 ps step against a 1 ps reference on a window where the receiver runs.

Cost
----

The slice holds 1970 BSIM-CMG device instances, and the bench adds 19 kit buffers. The transmitter's segments are grouped by enable with device multiplicity, which is exact, and the other fifteen wires' clock shares are one folded buffer.

Results
-------

The lane ran at every corner in the CI run of commit e123b19 (``signoff run signoff/scrim.toml``, schematic), on the codes that the logic found on the model in the same run. The bench sends 38 words (304 bits), and the comparison leaves out the first 24 bits received.

======  ======  ====  ==========  =========  ======  ======  ======  ======  =======  ========
Corner  Errors  Bits  Eye (mV)    Eye (UI)   Codes   Even    Odd     Model   pJ/bit   CPU-s/bit
======  ======  ====  ==========  =========  ======  ======  ======  ======  =======  ========
tt      0       288   256.6       0.957      55, 49  +1.6    +4.0    5.74    0.771    4.35
ss      0       288   175.5       0.925      66, 58  +1.0    +7.9    8.06    0.570    4.46
ff      0       288   295.2       0.962      95, 93  +2.4    +5.9    0.55    1.040    5.05
======  ======  ====  ==========  =========  ======  ======  ======  ======  =======  ========

Codes are the trained delay codes, even and odd. Even and odd are each slicer clock's offset from the instant of the eye's greatest height in ps, late when positive, so the model placed every clock within 8 ps of it. On a flat-topped eye that instant can sit well before the midpoint of the eye's width (``doc/wire_loads.rst`` has a case at ff). Model is the model's eye height error against the transistors in percent; its width error is 0.42, 1.24 and 0.45 %. The eyes are lower than in earlier runs, whose aggressor was timed by hand, because the aggressor now runs at the model's worst phase. CPU-s/bit counts both partial operating points and the whole transient over the bits compared. The eyes at tt and ss (``doc/plots/eye_typical.png`` and ``doc/plots/eye_slow.png``) are drawn from that run's eye traces by ``make eyes``.

The step check (``make stepcheck``) ran on commit ceae8fd at tt over 5 to 10 ns, with the receiver running. At the 60 sampling instants of both slicers, the slicer input of the 2 ps run lies within 5.90 mV of the 1 ps reference's, against a swing of 372.7 mV at those instants (1.58 %, limit 2 %), and all 56 decisions agree. The 2 ps window cost 430 CPU-seconds and the 1 ps one 622.
