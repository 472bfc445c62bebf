Block characterisation
======================

The link model simulates the link bit by bit, but it takes the behaviour of every block from transistor simulations of that block at the corner being judged. ``bench/characterise.sh OUTPUT_FILE`` makes those simulations and writes them into one parameter file. The ``model`` and ``lane`` command benches call it from the project's root with sign-off's environment (``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_DIR``, the corner, supply, temperature, ``rscale``, ``cscale`` and ``wire_x``), so the file always comes from the same run as the figures it is judged with. The script works in ``$SIGNOFF_DIR/characterise``, which it empties first, and reuses nothing from an earlier run.

The simulations are plain ngspice decks in ``bench/characterise/``, one for each run below, and the script only writes small includes beside them and runs them. ``bench.inc`` includes the sign-off header and the cell netlist and sets the bench timing at the line rate as ``.param`` lines (clock, reset, word changes, the clock path's input corners). ``bench.ctl`` holds the values that the control sections use (supply, run lengths, the slicer's read time). A level that one step hands to the next goes into ``levels.inc`` or ``levels.ctl`` (the pad level and the CTLE's common mode at code 9, the slicer offset, the restore's bias, the sweep's stop time), and the code sweep's code ties go into ``clock_codes.inc``. The control values are written as numbers in the control language, not passed as ``.param`` values through ``.csparam``, because the two round the last bit differently and that was enough to turn one decision of a threshold search (Design notes, Slicers, latches and demultiplexers). The script prints a line on stderr as each step starts (transmitter, front ends, slicer thresholds, slicer sensitivity, clock path at code 0, code sweep).

Every deck includes ``bench.inc`` first, and the parents (``tx_driver``, ``tx_slice``, ``rx_clock_lane``) are included from ``analog/`` as the lane bench does. Every node carries 0.15 fF through the sign-off options, and every ngspice run uses one thread. The script stops with a message naming the log when ngspice fails, when a log holds an error, a failed measure or a failed solve, when a result is missing or not a number, or when a check below fails. The file is written under a temporary name next to the output and moved into place only when every line is complete and finite.

Transmitter
-----------

``tx_slice`` runs at full swing (all four enable groups on, 8 segments) from the bench's 6 GHz clock through 50 Ω with 15 ps edges, with its words through kit buffers (``BUFx2_ASAP7_75t_L``, converted from the kit's CDL by ``bench/kit_buffer.sh``). Both pads drive 50 Ω (scaled by ``rscale``) to ground, which stands for a matched line. One transient of 3.77 ns (Gear, 2 ps largest step, KLU, 1 GΩ on every node) carries zeros, an isolated one, 1.5 ns of zeros and a run of eight ones. Its operating point is found by source stepping alone (``noopiter gminsteps=0``), which takes 74 Newton iterations at tt where the direct solve fails and gmin stepping then takes 1065.

The serializer sends bit d0 of a word first, in the ``clock_6`` high phase three ``clock_6`` periods after the edge that raised ``clock_1p5``. With the reset released at 0.35 ns, word w's d0 is launched by the rising bench clock crossing at 940.8 ps + w × 666.7 ps. The even bits (d0, d2, d4, d6) are launched by rising edges of the bench clock and the odd bits (d1, d3, d5, d7) by falling edges, half a period later, because the driver is a half-rate 2:1 multiplexer. The isolated one is d0 of word 1, launched at 1607.5 ps, and the run of ones starts with d3 of word 3, on the falling edge at 3190.8 ps. The script checks that the pulse peaks within two UI of its launching edge, which holds only if this order is right.

``tx_pulse`` is the data pad voltage less the all-zero response, from 200 ps before the launching edge to 1.5 ns after it on a 1 ps grid. The all-zero response repeats every word, so it is taken from the word of zeros just before the pulse window, repeated, and the script checks that this word matches a later word of zeros within 0.5 mV. ``tx_level_zero`` is the mean over that word, and ``tx_level_one`` the mean over the fifth and sixth bits of the run (one clock period), which must agree with the third and fourth within 0.5 mV. The time at which each transition crosses half the swing after its launching edge gives the difference between odd and even launches, which is written as a comment in the file together with the forwarded clock's rising crossing. The supply currents over the word of zeros give the energy lines.

Front ends
----------

The data front end (``pad_esd``, ``rx_termination`` and ``rx_ctle`` at each of the 16 boost codes, with ``rx_bias`` and 3 fF of slicer input on each CTLE output) is simulated twice, each copy on its own bias. The first copy has its pad at 0 V behind the transmitter's back termination and the long channel's DC resistance (50 Ω × ``rscale`` + 3.2 Ω), and its operating point gives ``frontend_offset`` at each code and the CTLE's output common mode. The second copy is driven at its pad by an ideal source at the pad's DC level from the first copy, and an AC analysis from 10 MHz to 100 GHz at 40 points a decade gives ``frontend_response``. ``frontend_input`` is the impedance at the pad at code 9.

The clock lane (``rx_clock_lane`` with its dividers held in reset, its fifteen folded shares and this wire's clock buffer on the trunk) is driven the same way at its pad, and gives ``clock_response``, the ratio of the restore's input difference (``in_p - in_n``) to the pad voltage, and ``clock_input``. Note that the restore stage uses ``in_p`` alone.

Slicer
------

The nominal ``rx_slicer`` (no mismatch) is driven as the CTLE drives it: each input through the CTLE's 680 Ω load (× ``rscale``) from an ideal source at the CTLE's output common mode at code 9, with 4 fF × ``wire_x`` of wire and 5 fF of CTLE drains on each side. The odd slicer shares its inputs on the complementary clock, as in the data lane and the slicer bench, and the SR latch sits on the outputs of the slicer under test. The 6 GHz clock comes through 50 Ω and two inverters and starts high, so the first decision follows a whole precharge. Every slicer transient uses a 1 ps largest step.

The threshold on ``ctle_p - ctle_n`` at each trim code is found by bisection on a DC input, one decision a step, read 50 ps into the evaluation. Code 0 is searched over ±15 mV to 7 µV, codes 1 and -1 over 8 mV either side of it, and each larger code around twice the step of the code of half its magnitude, to about 0.1 mV. A search that ends on an edge of its span runs again over ±0.3 V, and one that still does stops the script.

The thresholds depend on the odd slicer. Both slicers see the same DC input, so at a threshold of the slicer under test the odd slicer has just decided the same way, and its kickback through the CTLE's output resistance pulls the threshold towards zero. On the earlier resistor DAC, full scale at tt was ±92.3 mV with the odd slicer and ±112.8 mV without it, and code 1 gave 0.91 mV against 1.79 mV. The drawn trim has not been run without the odd slicer. This is also the condition under which the logic trains the trims (a quiet line at both slicers), so the file keeps the odd slicer. In the link, the odd slicer decides the previous bit, so the threshold of the even slicer moves with that bit's decision.

For the sensitivity, the input first sits 20 mV below the threshold at trim 0 for one decision and then alternates about it, shrinking by 30 % each decision from 10 mV to 11 µV. It moves 35 ps after each sampling edge, so the inputs settle within about 20 time constants before the next one. A decision is correct when the SR latch takes the side of the input, and ``slicer_sensitivity`` is the smallest overdrive decided correctly before the first error. Values of a few tens of µV are at the level of the simulator's tolerances and of the threshold's own resolution, so they bound the slicer's memory rather than measure a noise.

Clock path
----------

The restore input is driven as in the delay bench (±50 mV a side about 0.5 V through 50 Ω, 15 ps edges), and the tree is the lane's: this wire's ``rx_clock_buffer``, the other fifteen wires' shares folded into one buffer with ``units=15``, the coarse line and both interpolators on the same taps, with 3 fF on each slicer clock and 2 fF on each complement. Every run starts from initial conditions on the restore's coupling nodes, taken from the restore's own operating point, because every inverter chain sits at mid-rail at DC.

A short run at code 0 gives the tap times. The two interpolators are the same cell on the same taps with the same loads, so at one code their outputs are the same, and the sweep runs them 64 codes apart, the even one over codes 0 to 63 and the odd one over 64 to 127, in one transient of about 15 ns. Each code changes 12 ps after the rising edge of the code before, and its falling edge (rising ``clock_b``) and then its rising edge are taken in its last period. Every fourth code holds two periods, because the decoder outputs of the fine code's two upper bits drive 8 and 16 fins and settle too late for the falling edge 85 ps after the change. A code that changes the coarse step holds four periods, because the multiplexer node never reaches a rail and takes about three periods to forget the old tap. The expected time of every code's edge comes from the tap times, and the last period of every code must hold exactly one rising edge and one sampling edge. Earlier periods are not checked, because at ss a change of coarse step swallows the next clock pulse. The first code holds four periods while the restore's coupling node settles, and ``clock_insertion`` is taken on its last period, edge after edge down the path from the input crossing.

We checked the sweep at tt against runs of 2.6 ns at fixed codes (2, 13 and 18 on the even interpolator with 66, 77 and 82 on the odd one). The rising edges came within 0.26 ps of them and the falling edges within 0.30 ps. About 0.1 ps of that is the restore's coupling node, which still moves the code 0 edge after the hold, and the rest is the slow multiplexer node, which remembers the previous code for more than a period. Holding every code for one and a half periods brought the falling edges within 0.05 ps but not the rising ones, and it did not fit the CPU budget. A falling edge taken right after a change of the fine code's top bit came 5 ps early at tt, and after a change of the next bit 4 ps early at ss, which is why those codes hold two periods.

Parameter file
--------------

Plain text, one record a line, ``#`` starts a comment, fields separated by spaces, SI units throughout (s, V, Hz, Ω). Every record below is required once unless it is a table. A missing, repeated or unparsable record, a table with a missing code, or a non-finite number must make the reader fail with a message naming the line.

=========================================  ======================  ==========================================================================================
Record                                     Fields                  Meaning
=========================================  ======================  ==========================================================================================
``corner``                                 NAME                    the sign-off corner
``vdd``                                    V                       supply
``ui``                                     S                       unit interval, 83.3333e-12 at 12 Gb/s
``tx_pulse``                               START STEP v0 v1 ...    the transmitter's data pad voltage for an isolated one among zeros, less the all-zero response, at times START + k × STEP after the bench 6 GHz clock edge that launches that bit. The pad is loaded by 50 Ω to ground (a matched line) through ``pad_esd``, full swing (8 segments). At least 1.5 ns long, STEP 1 ps
``tx_level_zero``, ``tx_level_one``        V                       mean pad voltage into the same load on long runs of zeros and of ones (they carry the transmitter's offset: the packets of a one and a zero are unequal)
``frontend_offset``                        BOOST V                 16 lines, codes 0 to 15: differential slicer input (``ctle_p - ctle_n``) with the pad at 0 V behind the long channel's DC resistance and 50 Ω
``frontend_response``                      BOOST F RE IM           per code, 0 to 15, the small-signal ratio (``ctle_p - ctle_n``)/v(pad) with the pad driven by an ideal source, from 10 MHz to 100 GHz, 20 points a decade or more, same frequencies for every code
``frontend_input``                         F RE IM                 input impedance at the data pad (``pad_esd``, termination and what hangs on it), same frequencies
``clock_response``                         F RE IM                 the clock lane's ratio (restore ``in_p - in_n``)/v(clock pad), same frequencies
``clock_input``                            F RE IM                 input impedance at the clock pad, same frequencies
``slicer_offset``                          V                       input-referred offset of the nominal slicer (no mismatch) at trim 0, with the front end's own common mode
``slicer_trim``                            CODE V                  input-referred threshold at signed trim CODE (sign-magnitude code +k / -k written as k / -k), for at least codes -63, -32, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 32, 63; the model interpolates linearly
``slicer_sensitivity``                     V                       smallest input beyond the threshold that the slicer decides correctly at 6 GHz
``clock_insertion``                        S                       from the rising crossing of (``in_p - in_n``) at the restore input to the even slicer clock's rising edge at code 0
``delay_even``                             CODE S                  128 lines: the even slicer clock's rising edge at CODE, less its edge at code 0
``delay_odd``                              CODE S                  128 lines: the odd slicer's sampling edge (rising ``clock_odd_b``) at CODE, less the even edge at code 0, less half a 6 GHz period
``energy``                                 NAME J_PER_BIT          optional, any number of lines, for the datasheet
=========================================  ======================  ==========================================================================================

Time origin: every time in the model is measured from a rising edge of the bench's 6 GHz clock at the transmitter, which launches both the data and the forwarded clock.

Slicer convention: the slicer decides 1 when ``ctle_p - ctle_n`` exceeds its threshold, and ``slicer_trim`` gives that threshold in volts with the sign the circuit gives. A positive trim code raises it.

The script writes two energy lines: ``tx_data`` (driver, serializer, clock buffer and dividers) and ``tx_clock_driver`` (the whole forwarded-clock driver), each at 12 Gb/s.

Results
-------

The figures below come from the parameter files of the runs described under Cost, except the slicer's offset, thresholds and step, which are from the model bench on commit 1787ce8 with the drawn trim (run folders ``trim/runs/model_1787ce8/C``). Levels, swing and pulse are at the data pad into 50 Ω, and the slicer figures are at the slicer input (``ctle_p - ctle_n``).

=============================================  =========  =========  =========
Figure                                         tt         ss         ff
=============================================  =========  =========  =========
Isolated one, peak (mV)                        380.6      317.5      422.7
Long runs of zeros and ones (mV)               -159.6     -130.0     -172.9
                                               +158.1     +128.5     +182.7
Swing between the levels (mV)                  317.7      258.5      355.6
Offset as a share of the swing (%)             -0.22      -0.29      +1.37
Data pad at half swing after its edge (ps)     58.5       73.9       50.0
Odd bits later than half a period (ps)         0.31       0.77       0.23
Front end at code 9, 10 MHz (dB)               1.05       -1.33      2.33
Front end at code 9, 6 GHz (dB)                7.05       4.42       7.66
Front-end offset at code 9 (mV)                +0.27      +0.15      +0.41
Input resistance at the data pad (Ω)           51.9       60.7       43.6
Slicer offset at trim 0 (mV)                   0.011      0.033      0.011
Thresholds at trim 63 and -63 (mV)             ±103.7     ±106.1     ±103.2
Trim step over full scale (mV)                 1.647      1.685      1.637
Threshold at trim 1 (mV)                       1.07       1.22       0.95
Sensitivity (µV)                               11         11         11
Insertion delay at code 0 (ps)                 141.3      188.3      113.0
Delay range, code 0 to 127 (UI)                1.747      2.363      1.373
Rising edge steps (ps)                         0.47-1.67  0.44-2.51  0.53-1.23
Odd sampling edge at code 0 (ps)               9.3        13.5       4.5
Data transmitter energy (pJ/bit)               0.667      0.479      0.924
Clock driver energy (pJ/bit)                   0.565      0.400      0.787
=============================================  =========  =========  =========

These agree with the block benches of the datasheet where both measure the same thing: the delay range (1.75, 2.38 and 1.38 UI) and insertion delay (141.4, 187.6 and 113.1 ps) of the delay bench, the trim step of the slicer bench (1.42, 1.96 and 1.22 mV at the pad on the same commit, which is 1.61, 1.69 and 1.59 mV at the slicer input with the front end's DC gain) and the transmitter offset (+0.16, -0.66 and +1.65 %). The front-end offset at tt, +0.24 mV at the pad, matches the frontend bench's +0.23 mV. At ss and ff it differs (+0.17 and +0.32 mV at the pad against -0.57 and +1.27 mV), and so does the setup: the frontend bench puts an unscaled 53.2 Ω behind the pad, where this script scales the 50 Ω with ``rscale``. The swing here is between the mean levels into a matched 50 Ω, so it is smaller than the transmitter bench's near-end swing (the extremes of a two-UI running mean on the long channel, 343.7 mVpp at tt) and larger than its far-end swing (242.8 mVpp). No sensitivity run found an error down to its smallest input, 11 µV, so the file holds that bound. At ss the odd sampling edge steps by 2.4 ps from code 2 to 3 and from 34 to 35, more than any rising step near them. We take this to be the sweep's error after a change of the fine code's second bit, which was not checked against fixed-code runs at ss.

Cost
----

The figures under Results come from an earlier revision of the script, run at each corner as a command bench of its own (``signoff sim signoff/scrim.toml characterise --corner NAME --at wire_x=1`` with ``bash -c 'bench/characterise.sh $SIGNOFF_DIR/model_params.txt'``) on the schematic, which took 196, 217 and 232 CPU-seconds at tt, ss and ff. The model bench of the CI run of commit 9fd650a gives the same figures where its summary prints them (pulse peak, trim step, insertion delay and delay range). The CPU time is the user and system time of each ngspice run, taken by the shell and summed in the file's header and in ``characterise_cpu_seconds``. Machine load moves it by a quarter or more from one run to the next, so the time points and Newton iterations below, which do not move, say more about a change than a single CPU figure.

The table gives each run of the model bench at tt in the CI run of commit 9fd650a (run folder lead/ci_9fd650a), with the time points of its waveform and, for three runs, the Newton iterations that ngspice counted (``rusage``) when the same decks were run again here (run folder char/exp).

=====================  ==================  =====================  ==========  =======
Run                    Simulated           Time points            Iterations  CPU-s
=====================  ==================  =====================  ==========  =======
Transmitter            3.77 ns             2158                   9082        41.8
Front ends             16 OP, 17 AC                                           1.9
Slicer thresholds      102 runs of 150 ps  102 × 170              75218       25.5
Sensitivity            3.5 ns              3886                               4.1
Clock path at code 0   0.8 ns              481                    1631        3.1
Code sweep             15.1 ns             9750                               71.9
Total                                                                         148.4
=====================  ==================  =====================  ==========  =======

About nine tenths of every transient is device evaluation (ngspice's matrix load time), so the cost follows devices times iterations, and the iterations follow the time points at about three a point. The time points are set by the largest step and by the corners of the sources. In the code sweep 6382 of the 9750 steps lie between 1.75 and 2 ps, and 1695 lie below 0.5 ps, just after a corner of the input clock or of a code change. We found no window longer than its figures need. The sweep holds each code as long as the settling under Clock path requires, the transmitter's window is set by its zero reference, the 1.5 ns pulse and the run of ones, and each step of a threshold search is one decision after a whole precharge. The threshold searches take no change to their arithmetic at all, since a change in the last bit can turn their last decision (Design notes, Slicers, latches and demultiplexers). So the time points stay, and only the work around them was cut:

- The transmitter's operating point is found by source stepping in 74 iterations, where the direct solve failed and gmin stepping then took 1065. That is 12 % of the run's iterations (7992 against 9082 at tt).
- Each run saves only the vectors it writes. Under callgrind this took 0.7 % off the instructions of 0.25 ns of the clock path.

Four more were tried. A largest step of 2.5 or 3 ps in the code sweep (run folders char/exp_s25 and char/exp_s3, tt) took 15 and 25 % of its time points but not of its CPU time (64.2 and 60.6 CPU-seconds against 61.7), and moved the delays by up to 0.27 and 0.62 ps. Source stepping in the threshold searches took 24 % of their iterations but turned decisions at ss, ff and tt with wire_x = 2 (Design notes, Slicers, latches and demultiplexers). ngspice's device bypass (``.option bypass=1``) gave the same waveform at the same cost on the clock path at code 0, because the OSDI devices are evaluated at every iteration. Folding the run at code 0 into the sweep would save its 3 CPU-seconds, but the sweep's code sources would then have to change in the middle of the run, after the schedule is known, and ngspice picks up a PWL source's corners as it reaches them, so it was left.

The CPU-seconds of each run, summed over the script's ngspice runs, are below. "Model" is the model bench, "lane" the lane bench, and "side by side" a run of the old and the new script at the same time on the same machine, outside sign-off with its environment set by hand (16 Gb/s is ``SCRIM_RATE_GBPS=16``, as the lane16 bench sets it).

=========================================  ===================  =====  ==========  =====  ==========  =====  ==========
Run (run folder)                           Commit               tt     tt, wire 2  ss     ss, wire 2  ff     ff, wire 2
=========================================  ===================  =====  ==========  =====  ==========  =====  ==========
Before: CI, model (lead/ci_9fd650a)        9fd650a              148.4  144.3       130.3  136.0       157.4  145.3
Before: CI, lane (lead/ci_9fd650a)         9fd650a              170.6              150.2              187.6
Before: CI, lane16 at 16 Gb/s              9fd650a              166.9
Before: model (char/base_363a5a0_tt)       363a5a0              135.6  135.2
After: model (char/after_tt_828ff64 ...)   828ff64              125.2  123.6       136.4  137.8       149.7  146.0
Side by side, before (char/ab_ff_old)      363a5a0                                                    152.8
Side by side, after (char/ab_ff_new)       828ff64                                                    155.6
Side by side at 16 Gb/s, before            363a5a0              149.8
Side by side at 16 Gb/s, after             828ff64              142.7
=========================================  ===================  =====  ==========  =====  ==========  =====  ==========

Commit 363a5a0 differs from 9fd650a in documents only, and its parameter files at tt equal those of the CI run except for the CPU line. The after runs are ``signoff sim signoff/scrim.toml model --corner NAME`` in run folders char/after_tt_828ff64, char/after_ss_828ff64 and char/after_ff_828ff64. They ran on a machine shared with other sign-off runs, and at ss and at ff with wire_x = 2 they came out above the CI run although they do less work. The side-by-side runs at 16 Gb/s (char/ab_tt16_old and char/ab_tt16_new) are the fairer comparison, with the transmitter at 60.9 against 56.7 CPU-seconds. At ff the two came out within the machine's spread of each other.

Every figure of the model bench came out the same as in the CI run of commit 9fd650a at tt, ss and ff, each with wire_x = 1 and 2: the train times, the openings, the unreachable-channel flag and the aggressor phase, and the whole of ``model.txt`` but one comment line at ff. That line is the 80 mm channel, which aligned at 39.5748 µs against 39.5775 µs with a smallest opening of 0.267 UI against 0.261 UI, and is no row. At 16 Gb/s the model's output and wire 0's trained codes equal the lane16 bench's in the same CI run. The parameter files differ from the CI run's in these lines only, and each difference is numerical:

- ``tx_pulse``: about 1100 of the 1700 values in the sixth digit, by at most 1e-8 V at tt, 1e-7 V at ss, 2e-9 V at ff and 1.2e-6 V at 16 Gb/s, on pulses of 318 to 423 mV. They come from the operating point found by source stepping and from the bench timing, which now reaches the deck as ``.param`` values rounded otherwise in the last bit. The levels, launch times and energies are unchanged.
- ``slicer_sensitivity``: 1.13989e-05 V at every corner, against 1.13981e-05 (tt, ff) and 1.13985e-05 (ss). The sensitivity run's input levels are now exact, where the old script wrote them with nine digits, and the figure is the last input's distance from the threshold, since every decision was correct.
- ``delay_even`` and ``delay_odd``: 1 line at tt, 1 at tt with wire_x = 2, 2 at ss, 12 at ff and 4 at 16 Gb/s, by 1 fs or less (the last printed digit), from the clock path's input corners rounded in the last bit. None at ss and ff with wire_x = 2.

The three CI runs of the cheaper benches give the characterisation's CPU-seconds below, from ``characterise_cpu_seconds`` in each bench's log. Their figures are those of the runs above.

=========================  =====  ==========  =====  ==========  =====  ==========  ======
CI run of commit           tt     tt, wire 2  ss     ss, wire 2  ff     ff, wire 2  16 Gb/s
=========================  =====  ==========  =====  ==========  =====  ==========  ======
eb165a4, model             141.4  129.3       131.0  117.8       139.9  128.8
eb165a4, lane              138.7              126.2              142.9              140.4
dcc859c, model             151.4  135.0       139.4  132.1       151.0  144.0
dcc859c, lane              152.2              133.9              167.4              142.7
3626829, model             122.5  119.6       110.5  112.0       124.6  121.2
3626829, lane              124.8              113.8              127.7              135.4
=========================  =====  ==========  =====  ==========  =====  ==========  ======

Four runs of the CI run of commit dcc859c exceed the architecture's 150 CPU-seconds a corner, against none of the other two, on the same script. The item stands open in ``signoff/pending`` (block-bench-cpu). What remains is device evaluation at time points that the figures need, and the code sweep is half of it.
