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

The lane runs with every segment group of the data driver enabled. The slice therefore places the transmitter as ``tx_slice_enabled`` (in ``analog/tx_slice.sp``), which is ``tx_slice`` with its four groups of 4, 2, 1 and 1 segments on one enable as a single group of eight. The groups then have the same inputs and switch together, and device multiplicity is exact for the BSIM-CMG models, so the waveforms are the same with 84 devices in place of 336. The block benches and the characterisation keep ``tx_slice`` with its four enables.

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

``scrim_lane_measure`` reads the raw file. It samples the demultiplexer outputs on the rising edge of the wire clock, half a word period after they change, and searches for the latency at which the received bits match those sent. It folds the CTLE outputs (the slicer input) on the bit clock for the eye height and width, gives each slicer clock's offset from the instant of the eye's greatest height, and integrates the three supply currents over the steady words for the energy per bit. The first 24 bits sent are left out of the comparison and the eye. The bench prints ``errors``, ``bits``, ``latency``, ``eye_height_mv``, ``eye_width_ui``, ``even_offset_ps``, ``odd_offset_ps``, ``energy_pj_per_bit``, the data transmitter's supply charge figures below, ``cpu_seconds`` and ``cpu_seconds_per_bit``. The CPU time is the user and system time of the three ngspice runs of the lane itself (both partial operating points and the transient), taken by the shell, over the bits compared. It leaves out the characterisation and the model, which cost about 4 CPU-minutes more.

Data-dependent supply charge
----------------------------

The charge-pump transmitter refills each flying capacitor in the UI after it drives, and a zero costs it more charge than a one (design notes, Transmitter). The lane measures this on ``vtx``, which feeds the data driver, the serializer, the clock buffer and both dividers. The supply charge is integrated over each 6 GHz period inside the energy window, and each period is fitted to the two bits sent in it by least squares, as charge = a + b1 · first bit + b2 · second bit.

Period k carries sent bits 2k and 2k + 1 and runs from 1.5 to 3.5 UI after bit 2k leaves its bench clock edge (1.6075 ns + 2k UI at 12 Gb/s). The driver switches about 0.6 UI after that edge at tt, so the period holds the refills of both of its bits, and its ends fall where one refill has ended and the next has not begun. In the ``tx_charge`` study at tt (design notes, Transmitter), moving every period by 0.1 UI either way changed the per-one figure by under 1.5 % of itself and by 0.2 UI under 4 %, while a whole UI, which pairs each period with the wrong bits, halved it and tripled the residual. The energy window holds 95 periods at 12 Gb/s.

===============================  ======================================================================
Figure                           Meaning
===============================  ======================================================================
``tx_charge_per_one_pct``        mean of b1 and b2 as a share of the mean charge a period, negative when a one draws less
``tx_charge_period_fc``          mean supply charge a period (fC)
``tx_charge_first_bit_fc``       b1, the change for a one as the period's first (even) bit (fC)
``tx_charge_second_bit_fc``      b2, the same for its second (odd) bit (fC)
``tx_charge_residual_fc``        rms of the fit's residual over the periods (fC)
===============================  ======================================================================

The residual holds what the period's own bits leave unexplained. The fit fails with fewer than four periods of any of the bit pairs 00, 01, 10 and 11, or on a supply that takes in charge.

The project row ``tx_charge_per_one_pct`` reports the first figure at every corner and has no limit. The lane runs of the CI run of commit 9fd650a (schematic) gave the figures below. At tt they equal those of the first run of this measurement (``signoff sim signoff/scrim.toml lane --corner tt --at wire_x=1`` on commit b81f249) to the digits shown.

==========================  =========  =========  =========
Figure                      tt         ss         ff
==========================  =========  =========  =========
Charge a period (fC)        1766.5     1353.1     2296.1
First bit, a one (fC)       -149.1     -93.3      -220.3
Second bit, a one (fC)      -156.5     -98.1      -229.1
Per one                     -8.65 %    -7.07 %    -9.79 %
Residual, rms (fC)          24.9       20.5       31.9
==========================  =========  =========  =========

The share grows from ss to ff, as the off switches' leakage in weak inversion would with faster transistors, but the bench does not separate the causes at ss and ff; the ``tx_charge`` study that does ran at tt alone.

The ``lane16`` run at tt in the same CI run gave -8.89 % of 1475.9 fC a period at 16 Gb/s. There the UI is 62.5 ps and the driver's delay a larger share of it, and the windows were not checked at that rate.

Model against transistors
-------------------------

After the comparison the bench runs ``scrim_model compare`` on wire 0 alone: the same boost, the data bits of ``sent.bits`` and the aggressor's PRBS31 from the same seed and phase, with noise and jitter off. It folds the model's slicer input with the same eye measurement and prints ``model_eye_height_mv`` and ``model_eye_width_ui`` with their errors against the transistors, ``model_eye_height_error_pct`` and ``model_eye_width_error_pct``, which the specification holds within 20 % at every corner.

Starting the run
----------------

The bench runs three ngspice decks: ``bench/lane_start.sp`` and ``bench/lane_start_data.sp`` for the operating points, and ``bench/lane.sp`` for the slice's own operating point and the transient. ``bench/lane.sh`` writes their settings in the run folder: ``lane_setup.inc`` (the corner's header and netlist, the clock and reset timing, the run length and the largest step), ``lane_codes.inc`` (the trained codes as DC ties), ``lane_levels.inc`` (the bias and clock levels of the first start) and ``lane_nodesets.inc``.

The whole slice has no operating point from scratch. The bench first solves two partial operating points with each line end held by 50 Ω and both resets asserted: the transmitter, the bias and the clock lane, and then the data lane's front end and clock path on the bias and clock levels of the first. Their levels become node sets for the slice's own operating point, which then converges by source stepping at every corner with 1 GΩ on every node (``.option rshunt=1e9``, a nanoamp at most a node). Gmin stepping fails on the slice at every corner before source stepping converges, so ``bench/lane.sp`` skips it (``.option gminsteps=0``). The first start keeps it, because there it converges, and source stepping alone left the clock restore stage at its metastable point. The slicers, SR latches, dividers and demultiplexers get no node set, because their storage loops settle at metastable points. Initial conditions with ``uic`` are no substitute, because they cannot set the models' internal nodes (design notes, Lane). The transmitter's reset is released at 1.03 ns and the receiver's at 2 ns, once the forwarded clock runs, because a divider whose clock sits at mid-rail behaves as a ring oscillator.

The run uses KLU, Gear integration, a 2 ps largest step and 0.15 fF on every node (``.option cshunt=0.15f`` in the sign-off options). With a 5 ps largest step the Newton solve at a divider edge runs off the rails and the time step collapses (design notes, Lane). ``make stepcheck`` checks the 2 ps step against a 1 ps reference on a window where the receiver runs.

The transient prints a line every 2 ns of simulated time (``lane: transient at 4E-09 s of 2.7651E-08``), and the bench prints a line as it starts the characterisation, the training, each operating point and the transient. ``signoff sim`` holds a bench's output back until the bench ends, but writes it to ``command.log`` in the run folder as it comes, so ``tail -f build/signoff/scrim.sim.lane/spec/lane/tt_wire_x_1.0/command.log`` follows ``make lane``. Each stop for a progress line puts a time point on its mark. At tt the stops moved the eye width by 0.00015 UI, the clock offsets by 0.005 ps and the energy by 0.002 % (``lane/var_v2`` with them against ``var_v3`` without, both with the circuit and sources of commit 42f36eb), and the eye height not at all.

Cost
----

The slice holds 1970 BSIM-CMG device instances in ``scrim_slice``, and the bench adds 19 kit buffers (76 devices). The transmitter's segments are grouped by enable with device multiplicity, which is exact, and the other fifteen wires' clock shares are one folded buffer. With the data driver's groups as one (The slice, above) the lane places 1718 instances and the kit buffers.

Nearly all of the CPU time goes into evaluating the device models, about 5 µs a device each Newton iteration, so the cost follows devices times time points times iterations a point. We profiled the lane at tt before changing it, on the circuits of commit 363a5a0 (those of 9fd650a) and the decks, codes, node sets and stimulus of the tt lane run in the CI run of commit 9fd650a (run folder ``lane/prof``, schematic, on this machine while other benches shared it). Each part ran from its own operating point on the same node sets and was timed with ngspice's ``rusage`` over the first 6 ns, which hold the transmitter's reset release at 1.03 ns and the receiver's at 2 ns. The receiver's pads were driven by behavioural copies of the whole lane's waveforms at ``rx_data`` and ``rx_clock``, and the transmitter's lines ran into the channels with 50 Ω and 150 fF at the far ends. The data lane and the clock lane have no operating point on their own (design notes, Lane), so the receiver is one part.

=====================================  =======  ============  ==============  ===========
Part                                   Devices  Points a ns   Iterations      CPU-s a ns
                                                              a point
=====================================  =======  ============  ==============  ===========
Whole lane                             2046     623           4.00            24.9
Transmitter, word and clock buffers    896      623           3.75            9.2
Receiver: bias, both lanes, loads      1150     504           3.82            9.5
=====================================  =======  ============  ==============  ===========

The parts together cost less than the whole, whose iterations each solve the larger matrix at the points that either part finds hard. The whole lane took its steps at the 2 ps limit for only 4.59 of the 6 ns, and 500 of its 3739 steps were under 0.5 ps, because every corner of the bench clock, the words and the aggressor restarted the step at a tenth of its size. The receiver, whose inputs set no breakpoints, stepped at the limit nearly all the time.

The operating points cost as follows at tt. The first and second starts are from the CI run of commit 9fd650a, the slice's own from ``lane/prof``.

=========================================================  ==========  =======
Run                                                        Iterations  CPU-s
=========================================================  ==========  =======
First start: transmitter, bias and clock lane (gmin)       --          17.0
Second start: data lane's front end and clock path (gmin)  --          2.8
Slice's own: gmin stepping failing twice, source stepping  4604        52.5
Slice's own: source stepping only                          337         10.7
=========================================================  ==========  =======

In the data lane, 240 of its 1000 devices only decode the delay codes in the two interpolators (120 each, inverters, NOR, NAND and AOI gates ahead of the tap multiplexers), 44 decode the trims in the slicers and 8 the boost in the CTLE. Those 292 devices are 16 % of the lane's and hold still for the whole run, but each is evaluated at every iteration like a switching one. They are inside leaf cells, which the lane does not change. The transmitter's serializer holds 350 devices and each demultiplexer 172.

Two changes cut the cost, and neither takes anything out of the data or clock path. The four enabled segment groups of the data driver are one group of eight (252 devices fewer), and the slice's own operating point skips gmin stepping, which fails there at every corner. The step, the tolerances, the sources, the run length and the settle bits are unchanged. Behavioural sources, which set no breakpoints, cut the time points of the first 6 ns by a sixth with the clock, the words and the aggressor all behavioural, but the run then stopped near 22.5 ns at ff, and with only the words and the aggressor behavioural at every corner. The tolerances that were tried paid too little (design notes, Lane).

After the changes the lane cost 2.30, 2.09 and 2.58 CPU-seconds a compared bit at tt, ss and ff and the 16 Gb/s lane 2.08 at tt, against 3.06, 2.71, 3.56 and 2.50 in the CI run of commit 9fd650a (Results and 16 Gb/s, below). The lane's CPU-seconds fell from 881.5, 781.2, 1024.5 and 701.3 to 661.3, 601.1, 741.7 and 581.2, with the same bits compared.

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

After the cost changes of commit 42f36eb, each corner ran once with ``signoff sim signoff/scrim.toml lane --corner C --at wire_x=1`` (run folders ``lane/final_tt``, ``final_ss`` and ``final_ff``, schematic), three at a time on this machine with other benches beside them. The table sets each figure beside that of the CI run of commit 9fd650a, which had the same codes at every corner. Charge is ``tx_charge_per_one_pct``.

======  ========  ===========  ================  ==============  ============  ==========  ==========  =========  ===========
Corner  Run       Errors/bits  Eye (mV, UI)      Even, odd (ps)  Model (%)     pJ/bit      Charge (%)  CPU-s      CPU-s/bit
======  ========  ===========  ================  ==============  ============  ==========  ==========  =========  ===========
tt      9fd650a   0 / 288      256.606, 0.9566   +1.60, +4.03    5.74, 0.42    0.771119    -8.648      881.5      3.061
tt      42f36eb   0 / 288      256.606, 0.9565   +1.59, +4.03    5.74, 0.41    0.771094    -8.650      661.3      2.296
ss      9fd650a   0 / 288      175.510, 0.9249   +1.04, +7.94    8.06, 1.24    0.569981    -7.073      781.2      2.713
ss      42f36eb   0 / 288      175.443, 0.9251   +1.05, +7.94    8.10, 1.22    0.570086    -7.062      601.1      2.087
ff      9fd650a   0 / 288      295.037, 0.9622   +3.44, +6.54    0.60, 0.45    1.03983     -9.785      1024.5     3.557
ff      42f36eb   0 / 288      295.030, 0.9621   +11.25, +14.35  0.60, 0.44    1.03956     -9.790      741.7      2.575
======  ========  ===========  ================  ==============  ============  ==========  ==========  =========  ===========

Model gives the model's eye height and width errors. The CPU-seconds split as 9.6, 4.8 and 646.9 (both starts and the slice's run) at tt, 9.2, 3.3 and 588.6 at ss, and 14.5, 1.7 and 725.4 at ff. The same lane before the changes (commit 363a5a0, whose circuits and decks are those of 9fd650a) took 1014.1 CPU-seconds at ff on this machine on the same day, 3.521 a compared bit, with every figure equal to that of the CI run (``lane/base_ff``). So at ff the cost fell by 27 % on one machine, and the lane's transient went from 18158 to 18204 accepted points while its Newton iterations each evaluate 252 devices fewer.

Every figure moved by less than the step check allows except the clock offsets at ff, which rose by 7.8 ps for both slicers. The clocks did not move: at ff the rising edges of both slicer clocks and the wire clock lie within 0.1 ps of those of the run before, and the slicer input within 2.0 mV of it after 3 ns. The offsets are taken from the instant of the eye's greatest height, and the ff eye is flat-topped, so a small change along its top moved that instant by 7.8 ps while the height changed by 0.007 mV. The supply charge figures moved by 0.2 % of themselves at most (first and second bit -149.04 and -156.53 fC at tt, -93.16 and -98.00 at ss, -220.20 and -229.25 at ff; residual 24.92, 20.56 and 31.88 fC).

The step check (``make stepcheck``) ran on commit ceae8fd at tt over 5 to 10 ns, with the receiver running. At the 60 sampling instants of both slicers, the slicer input of the 2 ps run lies within 5.90 mV of the 1 ps reference's, against a swing of 372.7 mV at those instants (1.58 %, limit 2 %), and all 56 decisions agree. The 2 ps window cost 430 CPU-seconds and the 1 ps one 622.

It ran again on commit 42f36eb, after the cost changes, with the same window and limit (``bench/step_check.sh``, run folders ``build/signoff/scrim.sim.lane`` and ``build/signoff/studies.sim.lane`` of the work tree, results kept in ``lane/stepcheck_final.out``).

==================  ==========================  ==========================
Figure              Commit ceae8fd              Commit 42f36eb
==================  ==========================  ==========================
Largest difference  5.90 mV of 372.7 (1.58 %)   6.07 mV of 378.1 (1.61 %)
Decisions agreeing  56 of 56                    56 of 56
CPU-s, 2 ps run     430                         253.3
CPU-s, 1 ps run     622                         387.9
==================  ==========================  ==========================

The CPU-seconds of commit 42f36eb are the three ngspice runs of each lane window (both starts and the slice's run), without the characterisation.

16 Gb/s
-------

The command bench ``lane16`` (``bench/lane16.sh``) runs the same lane at the stretch rate of 16 Gb/s, on the long coupled channel at tt. It sets ``SCRIM_RATE_GBPS=16`` and calls ``bench/lane.sh``, which passes the rate on to ``bench/characterise.sh``, so both rates share one set of decks and only the timing moves. The bench clock is 8 GHz (125 ps) through 50 Ω with 15 ps edges, the words come at 2 GHz, the aggressor runs at 16 Gb/s, and the blocks are characterised and the codes trained on the model at that rate. Every time in the decks is counted in bench clock periods from the first rising crossing at 107.5 ps, with the fixed 66 ps of the serializer's clock path at tt and 22.5 ps for the kit buffer. At 12 Gb/s the decks and the parameter file are the same as before the rate setting was added, which was checked at tt.

The characterisation needs two changes above 12 Gb/s. The transmitter run uses a 1 ps largest step, because the driver's ripple edges reach about 20 mV/ps and a 2 ps step left 1.07 mV between two words of zeros, against the 0.5 mV of the zero reference check. Its word pattern also gets a second zero word on each side of the isolated one. The one before keeps the zero reference as long after reset as at 12 Gb/s, and the one after makes the pulse window, which ends 1.5 ns after the isolated one leaves, end before the run of ones starts. At 12 Gb/s one word on each side still serves.

The row ``lane16_errors`` is met, in the CI run of commit 47cac53 as in the run below. The table gives the run ``signoff sim signoff/scrim.toml lane16 --corner tt --at wire_x=1`` (schematic) on the circuits of commit 7faa73e, beside the 12 Gb/s figures at tt from the CI run of commit e123b19 in the Results table.

=======================================  ============  ============
Figure                                   12 Gb/s       16 Gb/s
=======================================  ============  ============
Errors, bits compared                    0, 288        0, 280
Eye height at the slicer input (mV)      256.6         255.1
Eye width at the slicer input (UI)       0.957         0.925
Trained delay codes, even and odd        55, 49        75, 63
Even and odd clock offset (ps)           +1.6, +4.0    +8.5, +10.5
Model eye height and width error (%)     5.74, 0.42    5.37, 0.19
Energy (pJ/bit)                          0.771         0.642
Model opening, long and short (UI)       0.791, 0.820  0.704, 0.747
Lane CPU-seconds a compared bit          4.35          5.99
=======================================  ============  ============

The model openings at 12 Gb/s are from a model bench run at tt on the circuits of commit 7faa73e. With the stronger transmitter segment, the CI run of commit 5620244 gave 0 errors in 280 bits at 16 Gb/s, an eye of 272.4 mV and 0.926 UI, delay codes 75 and 63, clock offsets of +4.0 and +7.4 ps, model errors of 8.01 and 0.03 %, 0.665 pJ/bit, model openings of 0.687 and 0.742 UI and 1.96 CPU-seconds a compared bit (schematic and model). They are estimates at a BER of 1e-12 with 1 mV rms of noise and 1 ps rms of jitter. No error rate is claimed from 280 bits.

The 16 Gb/s eye is flat-topped. Its width runs from -0.36 to +0.56 UI about the instant of greatest height, so the clocks, 8.5 and 10.5 ps after that instant, sit 2.3 and 4.4 ps after the midpoint of the width, where the eye is still 249 and 240 mV high. The characterisation at 16 Gb/s gave a clock insertion of 132.4 ps (141.3 ps at 12 Gb/s), a delay range of 2.32 UI and a slicer sensitivity of 0.011 mV, the same as at 12 Gb/s. The front end at boost code 9 has 6.4 dB of boost at 8 GHz and peaks at 8.9 GHz.

At tt on the long channel no block stops the slice at 16 Gb/s. The serializer and dividers run at 8 GHz and place the isolated one in its slot, the slicers decide within their 62.5 ps evaluation phase, the demultiplexers hand the odd bits over without error, and the trained codes sit inside a range of more than two UI. The run shows that each of them works, but it does not measure their timing margins. What limits the rate on the model is the channel. The opening on the 40 mm channel falls by 0.09 UI from 12 to 16 Gb/s, and the 80 mm channel, which keeps 0.41 UI at 12 Gb/s, still trains at 16 Gb/s but has no opening left (worst-case eye height -28.9 mV on wire 0, noise and jitter off). The slow corner, where the serializer's clock path and the interpolator's code changes are slowest, was not run at 16 Gb/s, and neither was the step check.

The bench cost 2162 CPU-seconds: 430 for the characterisation, 1677 for the lane's three ngspice runs (1630 for the 21.2 ns transient, 77 CPU-seconds a simulated nanosecond) and the rest for the model. It took 44 minutes of wall time on a loaded machine, inside the bench's 90 minutes.

After the cost changes, ``signoff sim signoff/scrim.toml lane16 --corner tt --at wire_x=1`` on commit 42f36eb (run folder ``lane/final_lane16``, schematic) gave the figures below, beside those of the lane16 run in the CI run of commit 9fd650a, on the same codes (75 and 63).

=======================================  ================  ================
Figure                                   Commit 9fd650a    Commit 42f36eb
=======================================  ================  ================
Errors, bits compared                    0, 280            0, 280
Eye height (mV) and width (UI)           255.134, 0.9246   255.170, 0.9246
Even and odd clock offset (ps)           +8.46, +10.53     +8.69, +10.77
Model eye height and width error (%)     5.37, 0.19        5.36, 0.18
Energy (pJ/bit)                          0.641591          0.641589
Supply charge per one                    -8.891 %          -8.890 %
Lane CPU-seconds                         701.3             581.2
Lane CPU-seconds a compared bit          2.505             2.076
=======================================  ================  ================

The lane's 581.2 CPU-seconds split as 9.6 and 2.3 for the two starts and 569.2 for the slice's run, and the characterisation took 153.5 more.

In CI the lanes ran side by side with the other benches. The CPU-seconds a compared bit came to 2.284, 2.055 and 2.560 at tt, ss and ff and 1.915 for the 16 Gb/s lane in the CI run of commit eb165a4, 2.559, 2.297, 2.857 and 2.091 in that of commit dcc859c (737.1, 661.5, 822.7 and 585.6 CPU-seconds), and 2.026, 1.867, 2.279 and 1.687 in that of commit 3626829, with the figures of the runs above at every corner. The architecture allows 3.5.
