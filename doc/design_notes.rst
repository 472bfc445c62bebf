Design notes
============

Each design failure met while building the slice, with its cause and the fix. The newest notes of a block come last under its heading.

Wire loads
----------

Stated local load on every node
   The first cut carried about 60 explicit 0.15 fF caps on about 1550 nets. Every deck now gets 0.15 fF on every node from ``.option cshunt=0.15f`` in the sign-off options, the explicit local caps are gone, and the longer nets carry stated loads with their lengths (the RX clock trunk, the TX clock run and the word clock are new). Between the CI runs of commits ca9fc9b and 8b4e1ed, which also hold the block changes noted below, the far-end swing at ss moved from 206.6 to 204.8 mVpp, the CTLE boost at ss from 0.30 and 7.76 dB to 0.41 and 7.97 dB, the worst largest delay step from 2.03 to 2.47 ps (ss), the worst delay range from 1.21 to 1.38 UI (ff) and the worst offset before trim from 58.9 to 48.5 mV. The offset after trim stayed at 1.41 mV. Every row stayed met.

Receive front end
-----------------

PMOS instances named with P
   ngspice reported "Unable to find definition of model" for a PMOS instance named ``P…``. The ASAP7 models are OSDI BSIM-CMG, which ngspice binds only through instances named ``N…``, so every PMOS instance is named with N too.

Termination headroom too low
   The first termination leg had 30 fins at 19 µA a fin and gave I0/gm of 158 to 176 mV, below the 170 mV that review finding R3 asks for at the fast corner. The device sits on its gm plateau, where only current density raises I0/gm, so the leg went to 20 fins at 25 µA a fin (212 to 247 mV). The termination common mode now sits lower, 0.465 V at ss.

Slow bias settling
   200 fF on the bias mirror gate left ``bias_cg`` 11 mV short 8 ns after the supply ramp. We cut it to 50 fF.

Bias lines without decoupling
   PRBS7 at ±112 mV on the pad put 21 mV of ripple on ``bias_tail`` and 2.5 mV on ``bias_cg`` at ss, coupled in through the CTLE tails' drain-gate capacitance and the termination leg's gate-source capacitance. Each lane now holds 500 fF on ``bias_cg`` and 250 fF on ``bias_tail``, and the bias holds 100 fF and 50 fF at its outputs, which brings the ripple under 0.9 mV at every corner (0.36 and 0.35 mV at ss). The larger caps settled slowly behind the bias diodes, so both output branches now run at twice the current at the same current density, and the bias settles to 1 % within 12 ns of the start of the supply ramp at ss. With sixteen lanes on one bias, power-up would take about 100 ns (estimated, not simulated). The lane bench starts these lines from their operating point.

Boost code map
   Parallel switched conductances in the degeneration gave a hyperbolic code map, so the default code 9 sat far below 5 dB. Series segments of 70, 140, 280 and 560 Ω, each shorted by a switch, give a log-like map. The four closed shorts then add in series at code 0, so each switch has 200 fins and about 150 Ω remains, which sets the least boost.

Too little boost at the highest code
   The first cut reached 5.6 dB at 6 GHz at ss against the 6 dB row. Doubling the input pair to 96 fins a side and enlarging the segments brought it to 7.8 dB.

Too little boost with the lowest resistors
   The crossed corners put the slow transistors with resistors and capacitors at -15 % (ss_passive_low). There the degeneration zero sat 38 % above nominal and code 15 gave 5.997 dB against the 6 dB row. ``Cdegen`` went from 110 to 130 fF, which gives 6.47 dB there, 7.97 dB at ss and at most 0.43 dB at code 0. The case is kept as the project row ``ctle_boost_max_passive_low_db``. The ``ctle`` bench's source resistors and slicer loads now carry rscale and cscale like every other ideal part.

Channels
--------

Transmission lines without ``rel``
   Each lossless T line set breakpoints at its delay, and they multiplied through the cascade. A 1 ns run took 37 s with 129,000 time points, and 25 ns grew past 3 GB of memory. With ``rel=10`` on every line the 25 ns run of the coupled long channel takes 3.3 s.

Series-only loss sections
   Each lumped loss section reflected R/2Z0, and the reflections added where sections sit half a wavelength apart, leaving dips of about 2 dB near 12 GHz. Half of the high-frequency skin loss now goes to ground through a matching R-C branch, merged with the dielectric branches.

Fixed-corner branch fits
   Skin and dielectric branches with fixed corner frequencies rippled 5 to 20 % around the ideal curves, up to 0.8 dB of S21 error. A Levenberg-Marquardt fit of each branch's value and corner against the distributed line's S21 and input reflection, with the delay taken out, brings the error to 0.17 dB. The corners are bounded to 5 MHz to 100 GHz, because the unbounded fit put 32 pF capacitors to ground.

Coupled-pair sections
   A 5 ps lumped inductor-then-capacitor piece added 0.66 dB of loss to the coupled pair. A pi arrangement with a coupling factor K of 0.8 fixed it.

Fitted branches follow the last bit of the target
   When the channel generator moved to Eigen, a first version divided the ABCD B block by the 50 Ω reference instead of multiplying by its reciprocal. That changed the distributed line's response by one ulp, and it moved 280 of the 380 netlist lines, one branch value by 22 %, while the 6 GHz loss moved by 0.001 dB. The fit's optimum is flat in some branch values, so its path depends on the exact target. The cascade multiplies by the reciprocal again, and the netlists came out byte for byte the same. Element values are rounded to 6 digits before each fit step, so a change of solver alone did not reach the netlists.

Slicers, latches and demultiplexers
-----------------------------------

Slicer memory from a NAND latch
   A NAND SR latch read straight off the StrongARM's regenerating nodes gave 10 to 20 mV of hysteresis, because a NAND gate's input capacitance depends on the latch state and so loaded the two nodes unequally after each decision. The nodes now drive equal inverter buffers whose outputs precharge low, into a NOR SR latch.

Trim range following the input common mode
   With the trim gates at a fixed 0.5 V, full scale was 56 mV at 0.55 V input common mode and 125 mV at 0.45 V (tt), since the trim pair's share of the tail current follows its gate-to-input difference. The trim levels were then tied to the input common mode through 100 kΩ, the trim pair got 12 fins and the DAC used binary-weighted resistors of 3.2 to 102 MΩ. The step still moved from 1.2 to 2.2 mV over 0.45 to 0.55 V. The drawn trim below keeps the tie.

Compressive one-sided trim
   Moving only one trim gate gave steps of 1.27 mV in the lower half of the codes and 0.61 mV in the upper half. Both gates now move symmetrically, so the curvature cancels.

Drawn trim DAC
   The resistor DAC of 0.39 to 102 MΩ (design review, L4 and F10) is now two R-2R ladders of 100 and 200 kΩ, one for each trim level, each with 96 kΩ more behind its output. Six 4-fin inverters drive the fall ladder from the trim register, and its legs are 1.5 kΩ short to make up for the inverters' resistance. The rise ladder hangs on the register itself, as the rising level of the old DAC did. Each level has a balance resistor of 199.1 kΩ to a rail (ground for the fall level, vdd for the rise level) and is tied to each slicer input through 96.95 kΩ. A level therefore takes 0.166 of its ladder, 0.163 of the rail and 0.671 of the input common mode, so a code moves each gate by 1.81 mV at tt and both levels meet at code 0, as before. The sign steering is unchanged. The ideal capacitors on the trim nodes are gone, and each trim gate carries a MOS capacitor of 300 SLVT fins, about 19 fF (Kickback on the trim gates, below). No resistor in ``analog/`` is above 200 kΩ.

   We checked the levels with an operating point at each of the 127 codes, with the slicer in precharge and both inputs at 0.53 V (run folder ``trim/dev``, the slicer of commit 1787ce8, schematic). The step is that of the difference between the two gates. The static current is the whole slicer's, taken from vdd, from the two inputs and from the register's high outputs. The old DAC, run the same way, gave steps of 3.556 to 3.660 mV at tt and drew 0.45 to 0.59 µA.

   ======  ================  =====================  ===========================
   Corner  Mean step (mV)    Steps (mV)             Static current a slicer (µA)
   ======  ================  =====================  ===========================
   tt      3.629             3.624 to 3.691         11.0 (6.0 to 13.2)
   ss      3.447             3.385 to 3.593         9.5 (5.3 to 11.3)
   ff      3.811             3.806 to 3.838         13.4 (7.1 to 16.1)
   ======  ================  =====================  ===========================

   The largest step is the one into code 0 or out of it, where the sign changes. At the tt mean, the two slicers of a wire draw 15.5 µW, 1.3 fJ a bit at 12 Gb/s. The network puts 97 kΩ between the slicer inputs, against 200 kΩ for the old averaging resistors. The front end's gain in the model bench's characterisation, which has the slicers as its load, came out the same to the printed digit (1.055 and 7.047 dB at tt). The clock drives the same devices as before. In the characterisation's circuit at tt with ±2.5 mV a side at code 0, the first two decisions reached out_p at half vdd 11.90 and 11.89 ps after the clock, against 12.32 and 11.85 ps on the old DAC, and the characterisation's sensitivity run found no error down to 11 µV at tt, ss and ff, as before.

Trim levels fixed to the supply
   The first drawn trim (commit 8bb52b8) took both levels from the supply alone, 0.66 vdd at code 0, because the CTLE's output common mode is 0.760 vdd at tt, ss and ff in the characterisation (0.532, 0.506 and 0.558 V). It had no tie to the inputs and 4-fin drivers on both ladders. The slicer bench met its row at tt (1.55 mV after trim, run folder ``trim/runs/slicer_8bb52b8/tt``), but seed 3 needed code -57 for 36.9 mV and seed 9 only code 5 for 14.5 mV. Mismatch moves the common mode at the slicer inputs much further than the corners do. At tt it was 0.550, 0.619, 0.570, 0.428 and 0.574 V for seeds 1, 3, 4, 9 and 13, and with the levels fixed the step followed it down to half its nominal value at 0.62 V. The levels are now tied to the inputs again. With the same mismatch on the chain's other devices, seed 3 then needs code -31 for 45.1 mV, against -36 for 42.9 mV on the old DAC. That attempt also had 19 inverters a slicer, and the bench cost 226 CPU-seconds at tt over 160 chain devices. The present trim has 112 chain devices against 108 before.

Kickback on the trim gates
   The trim gates sit behind tens of kΩ, and the trim pair's own gate capacitance kicks them in every decision. With the levels of the first attempt and nothing on the gates, full scale at the slicer input was ±22.0 mV at tt in the characterisation's threshold search, a quarter of what the old DAC's ideal 20 fF gave (±92.3 mV). With LVT MOS capacitors of 16, 32, 64, 128, 256 and 1024 fins (about 1, 2, 4, 8, 16 and 62 fF) it was ±100.4, ±114.9, ±111.7, ±101.7, ±93.6 and ±85.7 mV. No size makes the threshold independent of the capacitor, so we kept about the old 20 fF. It is 300 SLVT fins, because SLVT's capacitance moves least between 0.4 and 0.55 V on the gate (61 to 67 aF a fin), and it gave ±91.9 mV with the same levels.

Driver resistance in the ladder legs
   With 1-fin inverters on both ladders and 200 kΩ legs, the gate difference stepped by 1.57 mV from code -32 to -31 and by 6.23 mV from -1 to 0, against a mean of 3.62 mV (tt, operating points). The inverters' resistance adds to every leg, which weakens the upper bits, and the two levels no longer met at code 0. 4-fin inverters gave 3.11 to 4.29 mV, and legs 1.5 kΩ short then gave 3.63 to 3.64 mV.

Single-transistor sign switches
   One PMOS in place of each of the four steering transmission gates saves four devices a slicer. On seed 3 at tt, with mismatch on every chain device but the trim DAC's, that run took 13,823 Newton iterations against 12,358 with the transmission gates and 12,388 on the old DAC, so the transmission gates stayed.

Slicer bench on the drawn trim
   The slicer bench ran at each corner on commit 1787ce8 (``signoff sim signoff/scrim.toml slicer --corner C --at wire_x=W -j 1``, run folders ``trim/runs/slicer_1787ce8/C``, schematic). The figures before are those of the CI run of commit 3626829. The CPU time is the script's ``cpu.txt``.

   ================  =============  =============  =============  ============
   Corner            Raw (mV)       After trim     Trim step      CPU-seconds
                                    (mV)           (mV)
   ================  =============  =============  =============  ============
   tt                35.24, 44.33   1.311, 1.071   1.259, 1.422   111.7, 151.2
   ss                48.46, 56.63   1.414, 1.672   1.709, 1.964   118.5, 132.1
   ff                30.77, 37.08   0.761, 0.763   1.094, 1.215   116.2, 139.5
   ss, wire_x = 2    47.66, 56.63   1.668, 1.411   1.725, 1.980   122.3, 158.5
   ================  =============  =============  =============  ============

   Each cell gives the figure before and after. The raw offsets moved because the samples are new. The bench draws its Gaussian values in order down the sorted list of chain devices, and the drawn trim changed the slicers' devices. The bias and the CTLE, which come first, keep their values, and from the even slicer's first new device on, every device, the pad's and the termination's among them, gets another. Seed 3 now holds the worst raw offset at every corner, and it had the highest common mode at the slicer inputs of the five seeds read in the first attempt. The step is about a tenth larger, because the gates sit higher. The old DAC's common node sagged to 0.516 V under its 394 kΩ loads with the inputs at 0.53 V, which put the gates at 0.462 V, and the new levels are tied to the inputs directly and sit at 0.470 V. The trim range (63 steps) covers the worst raw offset 2.0 times at tt and ff and 2.2 times at ss, with or without doubled wire loads.

   Every seed took 12,200 to 13,700 Newton iterations, as before, and the CPU time rose with the machine's load, since another of these benches ran beside each run. The model bench's characterisation, whose circuits beside the slicer are unchanged, took 154.1, 129.8 and 156.5 CPU-seconds at tt, ss and ff in the same hour against 122.5, 110.5 and 124.6 in that CI run. A second run at tt took 157.0 CPU-seconds. To compare the two trims on one load, the bench of commit fc3c2fb and that of commit 1787ce8 then ran side by side at tt (run folders ``trim/pair/base_tt`` and ``trim/pair/new_tt``). They took 129.2 and 138.7 CPU-seconds over 247,151 and 249,469 Newton iterations, and each gave the figures above. The drawn trim thus costs about 7 % more, from four more devices (two a slicer) and 1 % more iterations. On the CI run's figures that is about 120 to 131 CPU-seconds a corner, but three of the runs here are over the architecture's 150 (Open items, Block benches' CPU time).

   The model bench at each corner on the same commit (run folders ``trim/runs/model_1787ce8/C``, model on block parameters characterised on the schematic) takes the new trim table. Each cell gives the CI run of commit 3626829 and then the new run. The codes are wire 0's, delay_even, delay_odd, trim_even and trim_odd, on the long and then the short channel.

   ================================  ========================  ========================  ========================
   Figure                            tt                        ss                        ff
   ================================  ========================  ========================  ========================
   Trim step at the input (mV)       1.465, 1.647              1.485, 1.685              1.489, 1.637
   Thresholds at trim ±63 (mV)       ±92.3, ±103.7             ±93.5, ±106.1             ±93.8, ±103.2
   Training, long (µs)               39.55, 39.54              39.47, 39.46              39.61, 39.60
   Training, short (µs)              39.55, 39.53              39.46, 39.46              39.61, 39.60
   Opening, long (UI)                0.7902, 0.7892            0.7684, 0.7702            0.7850, 0.7850
   Opening, short (UI)               0.8196, 0.8195            0.7884, 0.7886            0.8346, 0.8345
   Codes, long                       55 49 -1 0, 56 48 -1 0    66 58 0 -1, 66 58 0 1     94 92 0 1, 95 92 0 1
   Codes, short                      58 51 -1 0, 58 51 0 -1    67 58 0 -1, 67 58 0 0     96 93 0 0, 95 93 0 0
   ================================  ========================  ========================  ========================

   Wire 0's trims end within two codes of where they ended, each code now a larger step, and its delays within one code. The slicer with the smallest opening changed at every corner. On the long channel it was wire 4's odd, wire 9's even and wire 4's odd slicer at tt, ss and ff, and is now wire 4's even, wire 7's odd and wire 1's odd. On the short channel it was wire 4's odd, wire 6's odd and wire 13's even, and is now wire 15's even, wire 15's odd and wire 2's even.

First decision after the operating point
   The first decision after the operating point differed from the steady state by about 2 mV at the pad, because the tail and drain nodes start from their DC levels and not from a decision. The mismatch bench now starts its clock high, so the first counted decision follows a full precharge.

Time step and threshold
   A 3 ps time step moved the full-scale trim threshold by 18 %. Every slicer transient now uses a 1 ps step.

Odd stream retimed on its deciding edge
   The odd demultiplexer retimed the odd latch output on the falling edge of ``clock_odd``, the edge on which the odd slicer decides, so its hold margin was only the slicer, latch and four-inverter delay less two clock inverters (23.9 ps at ff in the ``demux`` bench). The four inverters also cut the even setup to 34.9 ps at ss_cold. The odd decision is now taken on the rising edge of ``clock_odd``, half a period after it is made, and both demultiplexers retime on the falling edge of ``clock_even``. The ``demux`` bench now gives at least 51 ps of setup and hold at every step at tt, ss, ff, ss_cold and ff_hot_low, with the odd clock 0.3 UI either side of half a period after the even one.

Demultiplexer bench costs
   The ``demux`` bench runs two 6.4 ns transients, one for each odd clock offset, and about 90 % of its CPU goes into the device models. It already used KLU and Gear, and at its 1 ps largest step the second transient at tt took 7,535 time points and 24,271 Newton iterations. Only fewer time points could cut that, so the largest step is now 2 ps, which takes that transient to 4,238 points and 15,161 iterations. The CPU below is user plus system time of ``signoff sim`` running the bench alone at one corner, in CPU-seconds, on a machine shared with other runs (a load of 6 to 8 on its 8 cores), where the same deck varied by up to 20 % from run to run.

   ======  ==============  ==============
   Corner  1 ps (before)   2 ps (in use)
   ======  ==============  ==============
   tt      111.4           70.1, 79.5
   ss      128.4           67.3, 80.9
   ff      124.2           84.6, 82.6
   ======  ==============  ==============

   The runs before are in run folders ``txdemux/demux_tt_base`` (and ``_ss``, ``_ff``) on commit 363a5a0, whose bench is that of commit 9fd650a, and they gave the figures of that commit's CI run exactly. The runs in use are ``txdemux/demux_*_after`` on commit d94cc66 and ``txdemux/demux_*_final`` on commit 24893cd, the same deck but for a comment, and both gave the same figures (schematic).

   ======  ==========  ==========  ==========  ==========  ==========================
   Corner  Setup (ps)  Setup (ps)  Hold (ps)   Hold (ps)   Largest change of any
           at 1 ps     at 2 ps     at 1 ps     at 2 ps     stage's setup or hold (ps)
   ======  ==========  ==========  ==========  ==========  ==========================
   tt      54.033      53.688      58.568      58.736      0.35
   ss      51.206      50.945      60.324      60.471      0.39
   ff      55.724      55.373      57.517      57.768      0.50
   ======  ==========  ==========  ==========  ==========  ==========================

   Every corner gave 0 errors in 96 bits and 0 failed measures before and after. The change is the integration error of the step. In scratch decks at tt (run folder ``txdemux/scratch``, the bench's deck of commit 363a5a0 with only the step changed), the least setup came to 54.128, 54.033, 53.877 and 53.688 ps at largest steps of 0.5, 1, 1.5 and 2 ps, and the least hold to 58.522, 58.568, 58.662 and 58.736 ps. The setup moves 0.095 ps from 1 to 0.5 ps and 0.345 ps from 1 to 2 ps, about as the square of the step, as Gear's second-order error does, so the 2 ps figures lie within about 0.5 ps of the converged ones. A 1.5 ps step would have moved the figures half as much but cut only 23 % of the Newton iterations, against 38 % at 2 ps, which leaves too little room for the day-to-day spread of CI's CPU.

   The slicers decide on ±50 mV a side (100 mV between the inputs) here, far from their thresholds, so the 1 ps step of the note on time step and threshold does not bind this bench. At ss the least setup is now 50.9 ps, just under the 51 ps of the note on the odd stream, which was taken at 1 ps. The run cannot end sooner without changing what is measured, because every stage is checked up to one clock period and 50 ps before the end of the run.

   Sign-off runs this deck itself, so no CPU time of it is kept in CI. From the file times of its run folders, each run took 88, 80 and 82 s of wall time at tt, ss and ff in the CI run of commit eb165a4, and 111, 93 and 76 s in that of commit dcc859c, on one thread with CI's other benches beside it, so its CPU time stayed under 150 CPU-seconds.

Threshold searches that turn on the last bit
   Each step of the characterisation's threshold searches starts from an operating point with the slicer under test evaluating equal inputs, so its outputs sit high and the SR latch holds both of its outputs low. When the clock falls, the latch leaves that state one way or the other as numerical noise decides (at tt the same step went high with the direct solve and low without it), and the state it takes loads the following decision. The last decision of a search tests a level within one bisection step of the threshold, so it can turn on differences far below any figure. Two changes made to cut the characterisation's CPU time did turn it, and every search placed from that one moved with it: the operating point found by source stepping (thresholds at ss, ff and tt with wire_x = 2 moved by up to 131 µV, trim 8 at ff), and the input common mode passed to the control section as a ``.param`` through ``.csparam`` (tt with wire_x = 2, operating point unchanged), whose last bit rounds otherwise than the same number written in the control language. With both at tt (a local run), wire 0 trained to trim +1 instead of -1 and delay 56 instead of 55, and the model's openings came out at 0.7901 and 0.8203 UI against 0.7902 and 0.8196. The searches now keep gmin stepping and take their control values as numbers written by the script, and they decide as before at tt, ss and ff, each with wire_x = 1 and 2. A fixed source-stepping schedule (``srcsteps`` 2 or 4) did not find the operating point at all.

A stop on time in the slicer bench
   The slicer bench's runs first ended at the decision through ``stop when time gt 95p`` together with the output conditions. ngspice places a breakpoint at the time of such a condition, so every run gained a time point at 95 ps, and that alone moved seed 5 at tt by one step of the residual bisection (0.593 to 0.356 mV at the pad). At that step (code -1, 1 mV at the source) the latch first leaned one way and resolved the other about 140 ps into the run. The conditions are now set at a stop on the 100th time point, which adds no breakpoint.

Latch state at the slicer bench's operating points
   Every run of the slicer bench starts from an operating point with the clock high, where the even slicer's latch has three solutions: balanced, with both regenerating nodes near 0.31 V, and either decided state. In the runs we read, Newton never converged there within its 100 iterations, and the gmin stepping after it took 50 to 260 more iterations and ended balanced or decided depending on the corner, the level and the path. In the CI run of commit 9fd650a, 47 to 108 of about 440 operating points a corner were decided. The precharge does not erase that state. Between a decided and a balanced start, the threshold of the first decision moved by 0.33 mV at the source for seed 12 at code 18 and by 0.40 mV for seed 19 at code 26 (tt), about 0.2 mV at the pad, which is nearly a step of the residual bisection.

   Source stepping took about 70 iterations, but it ended decided at every operating point we looked at and put the bias in a second solution 0.22 mV higher on ``bias_cg`` (ss), and it moved 12 of the 20 seeds at tt, so it was dropped. Gmin stepping alone costs little or much depending on its factor. The default of 10 took about 260 iterations an operating point at ss, and 4 took about 62 there but up to 1400 at ff. With 7 the whole bench took fewer iterations than with 4 at every corner (255,227 against 261,155 at tt and 265,165 against 284,168 at ff), and its operating points were all balanced at tt, ss and ss with doubled wires, and 352 of 400 at ff. The seeds whose search or bisection met a level within that reach of a threshold moved by one step (Slicer bench costs, below).

Slicer bench costs
   The slicer bench (``bench/slicer.sh``) took 220 to 320 s of wall time a corner in the CI run of commit 9fd650a, against the 150 CPU-seconds a corner of a block bench. A seed needs 29 decisions of the even slicer (two or three for the sign and each of six bits, and 15 bisection steps), each in a transient with a 1 ps largest step from its own operating point, and nearly all of the time goes into Newton iterations on the chain's 112 BSIM-CMG devices. The decks are now plain decks in ``bench/``: ``slicer_chain.sp`` (chain and clock), ``slicer_devices.sp`` (device list), ``slicer_step.sp`` (trim step at codes ±63) and ``slicer.sp`` (one seed). The script writes only an include of the run's header and cells and, for each seed, the ``delvtrand`` values. Seeds, draws, trim search, bisection spans and steps are as before, and four changes cut the cost.

   - A run ends once one output is within 10 % of vdd and the other within 10 % of ground, since the latch then holds its decision until the clock falls. A first decision now ends 120 to 136 ps into its run instead of 167 ps, and a trial's second decision 287 to 293 ps instead of 334 ps. A run that does not get that far is read at the old time.
   - The sign trial's first decision is the first step of the threshold at code 0, and the first decision of the last trial kept is the first step of the threshold at the trim code, as each is the same run. The sign trial's operating point also gives the quiet line's pad level. A seed now takes 20 transients and two further operating points instead of 22 and four.
   - Every operating point goes straight to gmin stepping with a factor of 7, about 50 iterations instead of 150 to 360 (Latch state at the slicer bench's operating points, above).
   - The clock falls from 0 ps instead of 5 ps, which saves the start-up steps ahead of the first edge. The read-out times moved 5 ps earlier with it.

   The CPU time is the user and system time of ``signoff sim signoff/scrim.toml slicer --corner C --at wire_x=W``. At each corner the bench of commit 363a5a0, which is that of commit 9fd650a, and the bench of commit 33d5c8c ran at the same time, so both saw the same load from the machine's other work (load average 3.5 to 4.6). The run folders are ``slicer/fpair_base_C_wW`` and ``slicer/fpair_new_C_wW``. The Newton iterations are ngspice's own count, summed over the new bench's runs.

   ================  ======================  =====================  =================
   Corner            Before (CPU-seconds)    After (CPU-seconds)    Newton iterations
   ================  ======================  =====================  =================
   tt                173.5                   115.2                  255,227
   ss                202.6                   123.8                  269,319
   ff                192.6                   131.7                  265,165
   ss, wire_x = 2    233.0                   154.1                  269,372
   ================  ======================  =====================  =================

   The same decks, run shortly before without the old bench beside them (run folders ``slicer/g7_C_wW``, two corners at a time, the same iterations), took 117.4, 128.3, 122.1 and 127.2 CPU-seconds, so the machine moved these figures by up to a fifth. The bench now meets the 150 CPU-seconds a corner of the architecture's budget (Scrim architecture, Budgets) in seven of these eight runs, with about 20 % to spare at best. That is less than these machines move from day to day, so CI may still see more than 150 at ss. In CI it took 124.0, 129.0, 127.3 and 126.3 CPU-seconds at tt, ss, ff and ss with doubled wires in the run of commit eb165a4, and 133.2, 149.8, 139.6 and 124.4 in that of commit dcc859c (the script's ``cpu.txt``).

   Every figure the bench prints came out the same at every corner as in the CI run of commit 9fd650a (schematic):

   ================  ============  ===================  =======  ============
   Corner            Raw (mV)      After trim (mV)      Samples  Trim step
                                                                 (mV)
   ================  ============  ===================  =======  ============
   tt                35.239        1.3106               20       1.2592
   ss                48.456        1.4142               20       1.7094
   ff                30.774        0.7605               20       1.0943
   ss, wire_x = 2    47.655        1.6676               20       1.7253
   ================  ============  ===================  =======  ============

   In the table of seeds (``seeds.txt``) the raw offsets are all unchanged, and seven rows moved by one step of the search or the bisection: at tt seed 12 (code 17 to 18, residual -1.069 to -0.119 mV) and seed 19 (-0.593 to -0.830 mV), at ss seed 19 (code 28 to 29, -1.153 to +0.128 mV), at ff seed 19 (-0.325 to -0.541 mV), and with doubled wires at ss seeds 12 (-0.897 to -1.153 mV), 14 (-0.128 to -0.385 mV) and 19 (+0.128 to -0.128 mV). For each we ran the first decision that differs on the new chain with both kinds of operating point. In six the old path started decided and the new one balanced, and the decision differed at the level and 10 µV either side of it. In the seventh (ss seed 19, code 29) the first decision agreed, and the second and third followed the start state. So every move comes from the latch state the solver picks at the operating point, not from the ends of the runs, the shared steps or the clock's start.

Transmitter
-----------

Flying capacitor wired backwards
   The first netlist put the MOS capacitor's gate on the bottom plate, so it acted as a diode and the swing was 64 mVpp. The gate is now the top plate.

Flying capacitors of 100 fF too small
   An ASAP7 SLVT gate gives about 68 aF a fin at 0.7 V but moves only about 35 aC a fin between 0.7 V and 0 V, so 100 fF holds about 52 fC, which is all that a segment must deliver each UI for 240 mVpp. Each capacitor was given 2960 fins (about 200 fF), twice the plan's capacitor, and discharged only about halfway. It now has 3320 fins (Too little drive into 50 Ω at ss, below).

Offset of the wrong sign
   The first cut had an offset of -4 % (zero stronger), opposite to the ground-referenced link slides, 22 and 23. In this sizing the swing is set by the top switch's resistance, and the one-drive top switch has its source on the positive line and less gate drive. It was made wider (46 against 37 fins, now 54 against 37). The zero-only trim capacitor of 96 fins (now 108) stayed as the unequal-capacitance fix, but since the drive is resistance-limited it moves the offset by only about 0.5 %, and the switch ratio holds the residual within ±1.8 %.

Far-end swing below the budget
   The far end came to about 75 % of the near end, against the 94 % that the budget assumed, because the long channel loses 2.2 dB at 0.5 GHz and runs of seven bits never settle. The near-end swing was raised to about 277 mVpp at ss, which gives 206 mVpp at the far end.

Transmitter too costly to simulate
   The two drivers held 1344 of the transmitter's 1784 devices, most of them gates repeated in every segment. The segment cell now takes a parameter ``units`` that every device uses as its multiplicity, which is exact for the BSIM-CMG models. The data driver is built from groups of 4, 2, 1 and 1 units with their own enables, so a swing of n segments is n = 4 enable3 + 2 enable2 + enable1 + enable0, and the clock driver is one group of eight. Each net of a group carries the local wire load of its extra units, so the grouped driver matches eight separate segments to within 1 µV. The transmitter now has 860 devices, and the slice alone costs 15 CPU-seconds a simulated ns instead of 34.

Transmitter clock run without a length
   The clock buffer carried 8 fF a side as a clock-tree share, and the segment, serializer and buffer counted 0.15 fF of local load a second time on top of the shunt on every node. ``clock_6`` and ``clock_6_b`` now carry 16 fF each for an 80 µm run along both rows of eight segments, and the extra local capacitors are gone. The edges stayed at 18 to 21 ps (20 to 80 %) at ss, and the far-end swing at ss was 204.8 mVpp with the far end at 50 Ω times rscale.

Supply charge that follows the data
   The driver was expected to draw the same charge whatever the data, but a zero costs more than a one. In the lane run at tt on commit b81f249 (schematic), the transmitter's supply ``vtx`` draws 1766.5 fC a 6 GHz period, and each one in the period lowers that by 149.1 fC as its first bit and 156.5 fC as its second, -8.65 % a one (Transistor lane, Data-dependent supply charge). Sixteen wires sending ones would draw about 29 mA less than sixteen sending zeros.

   The ``tx_charge`` study (``bench/tx_charge.sp``, ``make txcharge``, outside CI) places the transmitter part by part with the data driver alone on a supply of its own, sends 24 PRBS7 words into the long channel at tt and fits each period's charge as the lane does. On commit ae76089 (schematic) the driver drew 1601.5 fC a period, and a one lowered it by 134.2 fC as the first bit and 135.1 fC as the second (-8.41 % a one). The serializer, clock buffer, dividers and pad drew 169.6 fC a period on their own supply, with +7.0 and -0.2 fC for a one. The study also traces one segment's charge (group 1, whose devices have a multiplicity of one) from its switches' currents and terminal charges, over the drive and refill of each of 172 bits. The plate charges include the 0.15 fF shunt.

   =================================================  =======  =======
   One segment, mean a bit                            One      Zero
   =================================================  =======  =======
   Refill of the flying and trim capacitors (fC)      68.6     83.3
   Delivered to or drawn from the line (fC)           68.1     70.2
   Drawn from ground into the bottom plate (fC)       0.5      9.8
   Top plate's parasitic charge, end of drive (fC)    3.3      4.1
   Bottom plate's parasitic charge (fC)               0.4      1.2
   Top plate at the end of the drive (mV)             312      98
   Bottom plate at the end of the drive (mV)          -49      -197
   Bottom plate at its lowest (mV)                    -60      -267
   =================================================  =======  =======

   The cause is the bottom plate, not the top one. A zero grounds the top plate and pulls the bottom plate below ground, to -267 mV at its lowest. The bottom plate's two off switches, ``Nhi_bottom`` (80 LVT fins) and ``Nprecharge_bottom`` (112 LVT fins), have their gates at ground, so they conduct from ground into the plate in weak inversion. That 9.8 fC discharges the flying capacitor without reaching the line. The zero's drive, balanced against the one's on the line, makes up for it by discharging the capacitor deeper (to about 295 mV across, against 360 mV after a one), and the refill pays for it.

   The top plate's parasitic capacitance, which was suspected first, is about 7 fF after a zero and 8.5 fF after a one, taken from its charge over the plate's swing. It is left at 98 mV after a zero and 312 mV after a one, so its own refill differs by only 0.8 fC a segment. Four runs of the study, one after the other in the same deck, separate the causes. The driver's figure is the mean of the fit's two coefficients, and the other columns are one segment's zero less its one.

   ==============================================  ========  =======  ===========  ==========  =============
   Run                                             Driver,   Per one  Refill (fC)  Line (fC)   Leak of a
                                                   a one                                        zero (fC)
                                                   (fC)
   ==============================================  ========  =======  ===========  ==========  =============
   As drawn                                        -134.7    -8.41 %  14.8         2.1         9.8
   5 fF more on every top plate (a segment)        -144.5    -8.93 %  16.0         1.2         9.7
   Bottom plate's off switches 0.1 V higher        -118.1    -7.48 %  12.2         7.9         1.1
   Those and the zero's top switch 0.1 V higher    -40.8     -2.73 %  2.7          -0.9        0.5
   ==============================================  ========  =======  ===========  ==========  =============

   The thresholds were raised with the devices' ``delvtrand`` (``Nhi_bottom`` and ``Nprecharge_bottom``, then ``Nlo_top``, in every segment). The added 5 fF raised the refill difference by 1.3 fC a segment, near the 1.1 fC that 5 fF across the top plate's two end levels of that run predicts (320 and 103 mV). The top plate therefore acts as suspected, but its own 7 to 8.5 fF account for 0.8 to 2.2 fC of the 14.8 (5 to 15 %), by its charge or by that slope. With the bottom plate's off switches 0.1 V higher, the leak fell from 9.8 to 1.1 fC, but the zero then gave 6.0 fC more to the line and its refill fell by only 2.1 fC, because the zero's switches set how deep the capacitor discharges. With the zero's top switch 0.1 V higher as well, the zero's line charge came back to within 0.9 fC of the one's, and the refill difference fell to 2.7 fC a segment and the driver's figure to -2.73 % a one. Counting the line charges' own difference out (2.1 fC before, -0.9 fC after), the leak accounts for about 70 % of the data-dependent charge at equal swing, and the rest is of the size of the plates' parasitic charges, which a zero discharges to ground while a one passes its top plate's to the line.

   The threshold changes were experiments, and the study ran at tt only. ``Nhi_bottom`` and ``Nprecharge_bottom`` have since become RVT to give the zero its charge at ss (Too little drive into 50 Ω at ss, below). The study has not been rerun on that circuit, and the lane's figure at tt is now -7.17 % a one.

Transmitter bench costs
   The ``tx`` bench spends about 90 % of its CPU in the device models, with about 3.2 Newton iterations at each of 8,419 time points on its 1 ps largest step. In the runs below KLU took 12 to 28 % less CPU than ngspice's default Sparse solver, so the bench now runs with KLU, which gave every figure of the CI run of commit 9fd650a again to within 5e-7 of its value (run folders ``txdemux/tx_*_after``, commit d94cc66). The largest step is now 1.5 ps as well, which cuts the Newton iterations at tt from 26,729 to 19,811. The CPU below is user plus system time of ``signoff sim`` running the bench alone at one corner, in CPU-seconds, on a machine shared with other runs (a load of 6 to 8 on its 8 cores), where the same deck varied by up to 20 % from run to run.

   ======  ===============  ==========  ======================
   Corner  Sparse, 1 ps     KLU, 1 ps   KLU, 1.5 ps (in use)
           (before)
   ======  ===============  ==========  ======================
   tt      121.5            105.4       87.5
   ss      139.7            100.4       86.2
   ff      137.9            121.4       87.6
   ======  ===============  ==========  ======================

   The runs before are in run folders ``txdemux/tx_tt_base`` (and ``_ss``, ``_ff``) on commit 363a5a0, whose bench is that of commit 9fd650a, and they gave the figures of that commit's CI run exactly. The runs in use are ``txdemux/tx_*_final`` on commit 24893cd (schematic).

   ===================================  ========  ========  ========  ========  ========  ========
   Figure                               tt,       tt,       ss,       ss,       ff,       ff,
                                        1 ps      1.5 ps    1 ps      1.5 ps    1 ps      1.5 ps
   ===================================  ========  ========  ========  ========  ========  ========
   Far-end swing (mVpp)                 242.821   242.773   204.832   204.805   258.650   258.644
   Near-end swing (mVpp)                343.663   343.618   274.198   274.175   398.890   398.861
   Offset (% of swing)                  0.1615    0.1636    -0.6572   -0.6567   1.6460    1.6466
   Data transmitter (pJ/bit)            0.61826   0.61840   0.45090   0.45098   0.84243   0.84258
   Clock driver and TX clocks (pJ/bit)  0.56404   0.56413   0.39979   0.39985   0.78491   0.78498
   Bit errors in 64                     0         0         0         0         0         0
   ===================================  ========  ========  ========  ========  ========  ========

   The four edges of ``clock_6`` and ``clock_6_b`` moved by at most 0.015, 0.025 and 0.048 ps at tt, ss and ff. The change is the integration error of the step. In scratch decks at tt (run folder ``txdemux/scratch``, the bench's deck of commit 363a5a0 with only the step or the solver changed), the far-end swing came to 242.850, 242.821, 242.773 and 242.686 mVpp at largest steps of 0.5, 1, 1.5 and 2 ps, and the fall of ``clock_6_b`` to 14.357, 14.379, 14.394 and 14.474 ps. The change grows about as the square of the step, as the trapezoidal rule's error does, so the 1 ps figures themselves sit about 0.04 mV and 0.03 ps from the converged ones, and the 1.5 ps step moves the figures by about that much again. With the planted capacitor fault applied to a copy of commit 24893cd, the far-end swing at ss came to 156.50 mVpp (156.51 in the CI run's fault check), so ``far_end_swing_mvpp`` still fails there (run folder ``txdemux/fault_tx_ss``).

   A 2 ps step with KLU took 69.8 CPU-seconds at tt in a scratch deck, but it moved the far-end swing by 0.14 mV and the clock edges by up to 0.10 ps, three to six times the change at 1.5 ps, so we took 1.5 ps. Gear at 2 ps moved the far-end swing by 0.71 mV and the clock edges by up to 0.30 ps, so the bench keeps the trapezoidal rule. Saving only the nine vectors that the measures read cut ngspice's memory from 173 to 32 MB but not its CPU (105.1 against 103.4 CPU-seconds side by side), so every vector is still saved. The run cannot be made much shorter either, because the extremes of the running means fall between 5.1 and 6.4 ns at tt but the 64 checked bits run to 7.4 ns.

   Sign-off runs this deck itself, so no CPU time of it is kept in CI. From the file times of its run folders, each run took 126, 80 and 111 s of wall time at tt, ss and ff in the CI run of commit eb165a4, and 159, 91 and 158 s in that of commit dcc859c, on one thread with CI's other benches beside it. These bound its CPU time, but do not show it under 150 CPU-seconds at tt and ff in the second run.

Too little drive into 50 Ω at ss
   Once the tx bench ended the long channel in a fixed 50 Ω, the far-end swing at ss fell from 204.8 to 190.6 mVpp against the specification's 200 (run folder ``tx/tx_ss_base``, commit f0a7160, schematic). The segment's swing is set by the top switch's resistance against the 25 Ω of the back termination and the channel, and the flying capacitor discharges only about halfway. Scratch copies at ss with the device multiplicities scaled show this (run folders ``tx/scratch/run_*_ss``). The capacitor and every switch at 1.1 and 1.2 times gave 199.5 and 207.6 mVpp, the two top switches alone at 1.2 gave 202.5, and the capacitor with its precharge switches alone at 1.2 gave only 193.5.

   The offset is what limited the attempts. A zero pulls the bottom plate to about -0.24 V, where its LVT off switches (``Nhi_bottom`` and ``Nprecharge_bottom``, gates at ground) conduct from ground into the plate, the leak of the note above. In a probe of attempt 2 at ff (``tx/scratch/probe_v1_ff``) one segment's zero drew 0.41 mA through them against 1.13 mA delivered to the line. The leak grows at the fast and hot corners, so more drive made the offset more positive there, while the one's top switch is weakest at ss at 0 °C. From attempt 3 on we also ran the tx bench at the crossed corners (``bench/studies.toml``). The figures are schematic, from the tx bench run alone at each corner on one thread.

   =========  ==================================  ========  ======  ======  ======  =======  ==========  =========
   Attempt    Change                              Far end,  Offset  Offset  Offset  Offset   Offset      Far end,
                                                  ss        tt      ss      ff      ss_cold  ff_hot_low  R, C -15 %
                                                  (mVpp)    (%)     (%)     (%)     (%)      (%)         (mVpp)
   =========  ==================================  ========  ======  ======  ======  =======  ==========  =========
   Before     as commit f0a7160                   190.6     +0.16   -0.09   +2.08   -2.54    +2.75       174.1
   1          top switches 60 and 48 fins         207.1     +1.74   +1.07   +3.81
   2          capacitor and switches about 1.17   205.2             +0.25   +2.71   -2.60
              times, top switches 54 and 43
   3          as 2, top switches 52 and 46        205.5     +0.03   -0.59   +2.24   -3.39    +2.80       189.8
   4 (fix)    RVT off switches on the bottom      205.8     -0.39   -0.13   +1.20   -2.09    +1.87       187.6
              plate, the rest about 1.12 times
   =========  ==================================  ========  ======  ======  ======  =======  ==========  =========

   The run folders are ``tx/tx_CORNER_base`` and ``tx/tx_CORNER_a1`` to ``_a4``, with the crossed corners under their own names (for example ``tx/tx_ss_passive_low_a4``). Attempts 3 and 4 are commits cfdb615 and d73aa6e. Attempt 1 failed the project's offset row at ff. Attempt 2 met every row with 0.3 % of margin at ff. Attempt 3 moved drive from the one to the zero but took ``ss_cold`` outside ±3 %, with ``ff_passive_high`` at +2.91 %, and no ratio of the top switches centres that spread.

   The fix makes the bottom plate's two off switches and the trim capacitor's bottom precharge switch RVT. On attempt 3's sizes that alone made the zero 7 % stronger at ss and gave 213.2 mVpp at the far end (scratch run ``r1``), so the rest of the driver came down to about 1.12 times its old sizes: a capacitor of 3320 fins (about 225 fF), precharge switches of 215 and 126 fins, bottom switches of 90, top switches of 54 and 37, a trim capacitor of 108 fins with switches of 7, 5, 1 and 3, and hi and lo drivers of 13 fins. The precharge gates keep their size, so the clock load is unchanged and the ``clock_6`` edges moved by at most 0.08 ps. Their outputs are up to about 10 % slower at ss, and in a probe of one segment at ss the top plate still ended precharge within 5 mV of vdd and the bottom plate within 20 mV of ground, and its top plate never carried precharge and one-drive currents at once, at ss or at ``ss_cold``. The offset now spans -2.09 to +1.87 % over the locked and crossed corners (+1.71 % at ``ff_passive_high``).

   The data transmitter's energy at tt rose from 0.618 to 0.650 pJ/bit, and the clock driver's, which uses the same segment with eight units, from 0.564 to 0.597. The lane at tt gives 0.806 pJ/bit against the specification's 1.2. On commit d73aa6e the lane had 0 errors in 288 bits at tt, ss and ff, with eyes of 275.3, 187.8 and 317.9 mV and model height errors of 7.62, 10.52 and 3.32 % (run folders ``tx/lane_tt``, ``tx/lane_ss`` and ``tx/lane_ff``, schematic and model). With the planted capacitor fault applied to a copy of commit d73aa6e, the far-end swing at ss is 159.7 mVpp (``tx/fault_tx_ss``), so ``far_end_swing_mvpp`` still fails there.

Clock path
----------

No operating point for the delay line
   The first delay deck ran for ten minutes and then failed to find an operating point. Every inverter chain sits at mid-rail at DC and Newton stalls on the high-gain chains. Each run now starts with ``uic`` and initial conditions on the coupling nodes, taken from a separate operating point of the restore stage alone.

Interpolator too slow to simulate
   The first interpolator had 462 devices (a thermometer decoder and 16 separate mixing cells) and cost 47 s a code. Binary mixing groups of 8, 4, 2, 1 and 1 units on a folded fine code, with a smaller tap decoder, bring it to 208 devices and about 5 s a code. The 17 weights are kept.

Steps growing with doubled wires
   With 2-fin pairs and 2-fin multiplexers the largest step reached 3.77 ps at tt with doubled wire loads and 5.4 ps at ss. Pairs of a 1-fin inverter into a 4-fin tap driver, 1-fin multiplexers and 3 fF on the mixing node give 2.92 ps at ss with doubled loads, since most of the step now comes from the inner node, which carries no wire.

Coupling corner of the restore stage
   With 40 fF and 40 kΩ feedback, the Miller effect divided the feedback resistor by about 14 and the coupling corner reached 776 MHz at ff. 60 fF and 200 kΩ give 287 MHz at ff and 132 MHz at ss.

Slow start of the forwarded clock
   In whole-lane runs the wire clock reached full rate 4 ns after the receiver's reset at tt, and at ss the complement output first toggled 9 ns after it. With 200 kΩ feedback around the first inverter, the common-mode step of the arriving clock drove the stage to a rail, and the coupling node then recharged in Rf·Cc, about 12 ns. The quiet n input (the replica's level) left ``clock_b`` to the cross-couplers. The coupling node is now held at the trip point by a shorted replica inverter through 16.5 kΩ with 30 fF of coupling (0.5 ns, corner near 320 MHz at tt), and the complement is split after the first stage, so ``in_n`` is unused. The restore bench, driven with 160 mVpp at the pad from its DC operating point, now carries every edge 0.5 to 1.0 ns after the first one arrives at every corner.

Duty error of the single-ended trunk driver
   With the complement split off, the duty cycle on the 64 fF trunk follows the trunk driver's P to N ratio. 38 PMOS fins against 32 NMOS fins gave 2.7 ps at ss and 42 fins gave 1.7 ps at tt, both with 25 mV at the input. 40 fins gives 0.79, 0.88 and 1.06 ps at ss, tt and ff against the 1.7 ps row.

Code map shifted by one fine step
   The enables of the least significant mixing unit were swapped, which shifted the code map by one fine step. A DC check of the decoder over all 128 codes now gives a position of exactly code/16 taps.

Delay bench costs
   The delay bench times every code on the response to the input edge at T after a cold start, and nearly every time step sits at the 2 ps limit with about four Newton iterations, so its cost follows the simulated time. It used to run one code a run, up to 40 ps past the code's edge, which came to about 54 ns at tt and 69 ns at ss with doubled wire loads. It then timed two codes a run, the even clock at code n and the odd clock at code n + 64 (neighbouring codes since, below), stopped each run 8 ps past the odd edge it expected, and folded the fifteen other wires' clock buffers into one instance with ``units=15``, which the cell makes exact. That halved the simulated time (27 ns at tt, 37 ns at ss with doubled loads) and takes 56 of the 546 devices out. The step, the tolerances and the windows, which open 20 ps before the edge of an earlier code on the same clock, are those of the old bench, whose decks are now ``bench/delay_bias.sp`` and ``bench/delay.sp``.

   The CPU time below is the user and system time of the sweep's ngspice run. The old figures are the decks of the CI run of commit 9fd650a, rerun here one at a time (run folders delay/before/CORNER), which gave its code delays exactly. The new ones are commit d50fe44 under ``signoff sim -j 2`` (run folders delay/after_tt, delay/after_ss and delay/after_ff). Other benches shared the machine throughout, at a load of 4 to 9 on 8 cores during the new runs.

   ===============  ==========  =========
   Corner           CPU before  CPU after
   ===============  ==========  =========
   tt               295.3       123.3
   tt, wire_x = 2   269.0       128.0
   ss               301.6       146.8
   ss, wire_x = 2   307.9       154.6
   ff               237.9       118.9
   ff, wire_x = 2   245.8       123.0
   ===============  ==========  =========

   A second run at ss (commit 8962ef5, whose sweep is the same, run folder delay/head_ss) took 128.6 and 147.6 CPU-seconds with the same figures, so at ss with doubled loads the bench sits at its 150 CPU-seconds a corner with no margin. The figures, from the schematic, are given as before (the CI run of commit 9fd650a) and after (the runs above). The line and clock share energies did not move at any corner.

   ===============  ==================  ==================  ==================  ==================
   Corner           Range (UI)          Largest step (ps)   Smallest step (ps)  Insertion (ps)
   ===============  ==================  ==================  ==================  ==================
   tt               1.7518 / 1.7518     1.6730 / 1.6730     0.4910 / 0.4910     141.363 / 141.364
   tt, wire_x = 2   2.3495 / 2.3495     2.3110 / 2.3110     0.6190 / 0.6180     146.541 / 146.541
   ss               2.3832 / 2.3832     2.4660 / 2.4660     0.5490 / 0.5500     187.634 / 187.633
   ss, wire_x = 2   3.3055 / 3.3054     3.3760 / 3.3760     0.8930 / 0.8940     195.653 / 195.653
   ff               1.3754 / 1.3755     1.2000 / 1.2000     0.5090 / 0.5110     113.090 / 113.091
   ff, wire_x = 2   1.8014 / 1.8014     1.6330 / 1.6320     0.6240 / 0.6220     116.868 / 116.868
   ===============  ==================  ==================  ==================  ==================

   Codes 0 to 47 moved by at most 0.004 ps, which is the folded buffers and the separate code ties. Codes 48 to 127 moved by up to 0.021 ps (code 66 at ss with doubled loads). That part is a load, not a numerical effect. The old bench held the odd interpolator at code 64, and its enabled branches on taps 4 and 5 slowed those taps and the ones after them, while now the other interpolator's enabled branches sit on other taps. With the even clock at code 0 at tt, the odd interpolator at code 32, 64 or 127 moved the edge by at most 0.001 ps, and at code 0, on the same taps, by 0.011 ps. These moves are far smaller than the 2 ps step's own error on a code's delay, and no step moved by more than 0.002 ps (next note).

   In the CI run of commit eb165a4 the bench took 122.5, 126.6, 138.8, 151.8, 120.8 and 120.5 CPU-seconds at tt, tt with doubled loads, ss, ss with doubled loads, ff and ff with doubled loads, so ss with doubled loads missed the 150 by 1 %. Each run now times two neighbouring codes, the even clock at code 2n and the odd clock at code 2n + 1, since a run lasts until its later edge and codes 64 apart kept every run as long as the upper half of the range. Run side by side at ss with doubled loads on an otherwise idle machine (run folders delay/adj/ss2_old and delay/adj/ss2_new2, schematic), the pairs 64 apart took 172.8 CPU-seconds and the neighbouring pairs 152.3, 12 % less. The other interpolator's enabled branches now sit on the same taps as those of the clock being timed, as they do in the lane, whose trained even and odd codes lie within a few codes of each other. That moved the smallest step there from 0.894 to 0.909 ps, the largest from 3.376 to 3.371 ps, the range from 3.3054 to 3.3057 UI and the line energy from 0.0217 to 0.0219 pJ/bit, and at tt (delay/adj/tt) the smallest step from 0.491 to 0.495 ps and the line energy from 0.0208 to 0.0209 pJ/bit. A first run of the neighbouring pairs there, beside a run at tt (delay/adj/ss2), took 142.5 CPU-seconds. The machine ran the old bench at 172.8 CPU-seconds against 151.8 in CI, so the bench still sits close to its budget at ss with doubled loads, where its cost follows the longest range. In the CI run of commit dcc859c, with neighbouring codes, it took 139.6, 114.0, 135.0, 156.8, 116.2 and 126.0 CPU-seconds in the same order, so at ss with doubled loads it still misses the budget (``signoff/pending``, block-bench-cpu).

Larger steps and looser tolerances
   Against a 0.5 ps largest step at tt, the bench's 2 ps step puts the cold-start delays 0.34 ps (code 0) to 0.83 ps (code 127) late, the range 0.49 ps too wide, and the four single steps checked within 0.012 ps. Steps of 3, 4 and 6 ps widened the range by a further 0.63, 1.53 and 3.09 ps, so the step stays at 2 ps. A reltol of 5e-3 with vntol of 10 µV and abstol of 100 pA saved only 5 % of the Newton iterations at ss with doubled loads and moved the smallest step there from 0.894 to 0.902 ps, so the tolerances stay at their defaults (run folder delay/dev).

Codes stepped in one transient
   Holding each code for one period of a single transient, with the code changed after each rising edge, put the next rising edge up to 0.27 ps away from that of a code held for two periods (code 4 at tt, changed 80 ps after the edge). Two periods agreed with three within 0.003 ps but save only about a fifth of the cold starts' simulated time. Held codes also come out 0.6 to 1.0 ps later than the cold start's edge at T (codes 0, 64 and 127 at tt), and their steps from code 0 to 4 are 1.499, 1.547, 1.589 and 1.450 ps against 1.552, 1.620, 1.673 and 1.500 ps from the cold starts. About 0.08 ps of the bench's largest step at tt (1.673 ps, code 2 to 3) therefore comes from the start. The bench still times cold starts (run folder delay/dev).

Registered interpolator, not merged
   A code-step bench walks both delay codes one step at a time with the clock running, the even one from 0 up to 64 and back and the odd one from 63 up to 127 and back, a step every 17/16 of a period, and counts every edge of the slicer clocks and the wire clock. On the combinational decoder with binary pins it lost 16 edges at ss, after the steps from 31 to 32, 63 to 64 and 95 to 96, and at tt an edge moved 29.9 ps after the step from 95 to 96 (runs interp/before_ss_binary and interp/before_tt_binary, schematic). A decoder that follows its pins passes through wrong weights for tens of picoseconds whenever several bits change.

   The mend was built on branch receiver-integration (commit 4102e76): the tile drives the delay pins in Gray code from flip-flops of their own, and each interpolator takes them on its rising output edge, decodes them in the high phase and latches the weights after its mix node falls. In the CI run of commit c053a11 the walk met its rows at tt, ss and ff (no edge lost or added, largest move 3.47, 3.38 and 2.95 ps), and the delay rows were met (largest step 1.94, 2.59 and 1.48 ps, smallest 0.174, 0.294 and 0.197 ps). It is not merged, because three attempts to make the lane start at ff failed. The register's dynamic slave, shut while the lane's operating points hold the clock low, left the data lane's operating point without a solution at ff (gmin and source stepping failed, every node at NaN) in that CI run. A keeper on the slave switched by the clock fixed that operating point but took the walk's largest move at ss from 3.38 to 5.15 ps, because it fought the slave's opening and delayed the tap selects (run lead/step_ss). A keeper released by the drivers ahead of the clock kept the walk at 3.58 and 3.42 ps at ss and tt, and the whole lane's operating point at ff then needed 100 MΩ shunts in place of 1 GΩ, but its load on those drivers made the delay line non-monotonic, with smallest steps of -0.028 ps at tt and -0.005 ps at ff (partial CI run of commit 285456b, stopped). The delay bench's CPU time also rose to 140 to 194 CPU-seconds a corner in the CI run of commit c053a11. A static master-slave register whose keepers load neither the output drivers nor the clock, or latched tap selects, are the next candidates.

Lane
----

No operating point for the whole slice
   The transmitter, the bias and the clock lane each converge alone, but the data lane fails gmin and source stepping, and the slice as a whole does too. The data lane's front end and clock path converge alone with 1 GΩ on every node (``.option rshunt=1e9``), and with the levels of both partial operating points given as node sets, the whole slice converges by source stepping at tt, ss and ff once the same 1 GΩ stands on every node. The slicers, latches, dividers and demultiplexers get no node set, because their storage loops settle at metastable points.

Initial conditions cannot set the models' internal nodes
   Starting the lane with ``uic`` from the partial operating points left the BSIM-CMG internal nodes at zero. The bias core then started off its operating point, ``bias_cg`` fell from 0.49 to 0.33 V over 4 ns at ss before the start-up recovered it, the clock termination's output moved with it, and the restored clock's duty cycle drifted from 74 % to 45 %. Its short low pulses died along the coarse line, so the wire's clock ran only 5.2 ns into the run at ss and 7 ns at ff, and the lane compared only 169 and 172 bits there. The lane now solves its own operating point from node sets instead, which holds ``bias_cg`` at 0.4915 V and gives a 50 % clock from the first edge.

Zero-state start stalls in the bias
   Supply ramps and plain ``uic`` runs stopped with "timestep too small" at ``rx_bias``, at 4.5 ps with trapezoidal integration and near 0.45 ns during a supply ramp. The bias now starts from its own operating point, and the lane uses Gear integration.

Receiver dividers on a mid-rail clock
   Before the forwarded clock runs, the restore stage sits at its trip point, and a divider released from reset on such a clock oscillates on its own or freezes at mid-levels. The receiver has its own reset, released at 2 ns, once the forwarded clock runs.

Time step collapse after the transmitter's reset
   With a 5 ps largest step, every start method stopped with "timestep too small" between 1.0 and 1.9 ns, during the first divider activity of the transmitter. A larger iteration limit, gmin, ``rshunt``, a resistive reset, a capacitor on the clock input and a run without the aggressor did not help. A 1 ps largest step gets past that window. With 0.15 fF on every node, Gear and a 2 ps largest step run the whole lane, and the lane uses them (see the next note).

NaN derivatives at the time-step collapse
   At a 5 ps largest step with Gear, the transmitter and the divider pair stop with "timestep too small" at a divider edge shortly after reset. The Newton solve of that 4 to 5 ps step diverges. Its iterates reach tens of volts within a few iterations and then megavolts, because neither the kit's BSIM-CMG Verilog-A (it has no ``$limit``) nor ngspice's OSDI interface limits the voltage update as the built-in MOS models do. Once the body sits about 13 MV or more beyond the channel, the body-effect term ``hypsmooth(2*phib + vch - ves, 0.1)`` cancels to exactly zero, and the derivative of its square root becomes infinity times zero. The devices then return NaN derivatives while their currents stay finite, KLU finds the matrix singular and the solution turns to NaN. ngspice starts every smaller retry from that NaN iterate, so each retry fails on its first factorization. No physical bias gives a NaN. A model compiled with a cancellation-free form of the term gives no NaN, but the solve still diverges and the step still collapses, so the cause is the unlimited Newton update. Both lie in the kit's compiled model and in ngspice, not in the design. Gear with a 2 to 3 ps largest step and 0.15 fF on every node (``.option cshunt=0.15f``) stands in. The ``step_collapse`` testbench of the studies configuration (``bench/studies.toml``) reproduces the stop in about 4 CPU-seconds with four divider pairs whose clocks sit 1.25 ps apart.

Simulation cost
   The first slice held about 3500 BSIM-CMG devices and cost about 40 ms of CPU a Newton iteration, nearly all of it in the device models, so a 1 ps largest step cost about 150 CPU-seconds a simulated ns. The transmitter's segments are now grouped by enable with device multiplicity and the clock shares folded, which leaves 1970 device instances, and the lane runs at a 2 ps largest step. The lane now places the data driver's four enabled groups as one group of eight, 1718 instances (Transistor lane, Cost). The cost a compared bit at each corner is in the README.

Source corners as breakpoints
   With the bench clock as a ``pulse`` source and the words and the aggressor as ``pwl`` sources, only 61 % of the lane's steps at tt reached the 2 ps limit, and 500 of the 3739 steps of the first 6 ns were under 0.5 ps. Every corner of those waveforms is a breakpoint, and ngspice restarts the step at a tenth of its size after each one and drops to first order. The same waveforms from behavioural sources set no breakpoints, which cut the time points of that window by a sixth (3113 against 3739) and its Newton iterations by 12 % (run folder ``lane/prof``, runs ``e1`` and ``e2``).

Behavioural sources stop the run near 22.5 ns
   With the bench clock, the words and the aggressor all behavioural, the lane at ff stopped at 22.32 ns with "timestep too small", the matrix singular at the transmitter's ``clock_6_b`` (run folder ``lane/t2_ff``). With the clock a ``pulse`` source again and only the words and the aggressor behavioural, the lane stopped at 22.77 ns at tt, 22.80 ns at ss and 22.32 ns at ff, the matrix singular at the serializer (an input latch of ``xword4`` at tt, ``xmux_even`` at ss) or at ``clock_6``, which looks like the collapse under "NaN derivatives at the time-step collapse" at a 2 ps step. The same deck without the progress stops stopped at 22.77 ns at tt as well (``lane/var_v1``), while the same lane with ``pwl`` sources completed with and without the stops (``var_v2`` and ``var_v3``). No source has a corner at those times, and the cause was not found. The sources are ``pwl`` and ``pulse`` voltage sources again.

Gmin stepping on the whole slice
   The slice's own operating point spent 4604 Newton iterations and 52.5 CPU-seconds at tt, most of them in dynamic and then true gmin stepping, which fail at every corner before source stepping converges. Skipping gmin stepping (``.option gminsteps=0``) gave the same operating point in 337 iterations and 10.7 CPU-seconds, and the transient that followed took exactly as many time points and iterations as before. On the first start gmin stepping converges, and source stepping alone left the clock restore stage at its metastable point (``bn`` and ``bp`` at 0.33 V against 0.62 and 0.06 V), so that deck keeps it.

Shunts for the operating point on the drawn trim
   With the drawn trim, the whole lane's operating point at ss failed in source stepping with 1 GΩ shunts on every node (singular matrices on the internal nodes of the slicers' off latch devices, CI run of commit b8a2ae4, stopped), while tt and ff started. With 100 MΩ (7 nA at most a node) it converged at tt, ss and ff in 9 to 19 s of wall time on the same files (runs lead/sslane, lead/lane8_tt and lead/lane8_ff, schematic), so ``bench/lane.sp`` now uses that.

Tolerances that did not pay
   On the first 4 ns at tt with behavioural sources (``lane/prof``), ``vntol`` of 10 and 100 µV gave 4.12 and 4.03 Newton iterations a time point, ``abstol`` of 1 nA 4.18 and ``reltol`` of 2e-3 3.98 with 5 rejected points against 115, where the same lane with default tolerances took 4.24 over its first 6 ns. No 4 ns window with default tolerances was run, and the CPU times moved less than the machine's own spread, so none of them is shown to pay. The lane keeps ngspice's default tolerances.

Receiver lanes alone have no operating point
   For the cost profile the data lane and the clock lane were each run alone with the bias, their pads driven by copies of the whole lane's pad waveforms. Neither found an operating point, with or without gmin stepping: the clock lane stopped at the bias core (``xbias.core_b``) and the data lane failed gmin and source stepping. Both together with the bias converge by source stepping on the lane's node sets, so the profile gives the receiver as one part.

Zero reference at 16 Gb/s on the ripple edges
   At 16 Gb/s the transmitter's zero words differed by 1.07 mV against the 0.5 mV of the characterisation's reference check. The driver's ripple edges reach about 20 mV/ps, and with a 2 ps largest step the interpolated points fall differently from one word to the next. Above 12 Gb/s the transmitter run now takes a 1 ps largest step, which passes the check and costs about twice the CPU time (134 to 160 CPU-seconds against 75).

Pulse window over the run of ones at 16 Gb/s
   With the 12 Gb/s word pattern, the run of ones started 1.19 ns after the isolated one, inside the 1.5 ns pulse window, and the peak search took the run (380 mV at 1.39 ns). The zero words after the isolated one now repeat until the run starts at least 1.55 ns after it, and those before it until it leaves at least 1.2 ns after reset, which keeps the zero reference as long after reset as at 12 Gb/s. Both counts are one word at 12 Gb/s and two at 16 Gb/s. The second leading word went in before the step size was found to be the cause of the first failure, and it was not tested whether it is needed on its own.

Eye samples on the waveform's own grid
   ``measure_eye`` stopped with "time outside its span" when the waveform's time points sat on multiples of UI/256 and a search range started on that grid, because rounding in bit0_time + n·UI put the first or last sample a few ulps outside the waveform. The model's comparison had worked round it by offsetting its own grid. The bit range now leaves out a sample that falls exactly on an end point, and the unit test "samples on the waveform's own grid stay inside it" failed 2 of its 400 cases before the change and passes after it. The model's offset stays, so its comparison figures do not move.

Logic and link model
--------------------

**The 80 mm channel is not beyond reach.** The plan took an 80 mm channel as the case that training must fail. On the model it trained at every corner, with an opening of 0.41, 0.42 and 0.26 UI at an estimated BER of 1e-12 at tt, ss and ff and a worst-case eye of 17.5 mV at tt with noise off. The front end gives the long channel's pulse a main cursor of about 340 mV at tt, so another 8 dB of loss at 6 GHz still leaves an eye that a slicer with 1 mV of noise can use. We did not weaken the link to make 80 mm fail. The case beyond reach is now 120 mm of the same line, where the worst-case eye is closed by 85 mV at ss and training ends in NO_WINDOW at every corner. The 80 mm result stays in the model bench's notes as a figure of reach.

**Crosstalk toggled a dead wire.** The activity step moves every trim away from its offset result and waits for toggles, to see PRBS before the phase sweep. At 8 codes (about 10 mV) the aggressor's crosstalk alone toggled the slicers of a dead wire at two aggressor phases, so training went on and failed later with NO_WINDOW, which names the wrong cause. At 16 codes (about 20 mV) the dead wire stays silent at every phase of the logic bench and fails with DEAD_STREAM. An activity time-out with no wire live now reports DEAD_STREAM too, since a TX that never leaves its quiet time and a channel beyond reach both leave the slicers without data.

**The demultiplexers pair the slots the other way.** The odd slicer samples half a clock period after the even one, and its decision is retimed on the next even clock, so each slot of a wire's 8 bits holds an even decision and the odd decision made one UI before it. The logic first read every slot as even then odd, and the model paired the decisions the same way, so they agreed with each other and would both have been wrong on silicon: the interleaved checker of the verify step and the word alignment would have seen every pair swapped. The 8:16 stage now holds the even stream back one slot, which puts every pair in time order, and the model delivers the decisions as the demultiplexers do.

**A pulse that seemed to arrive before it was sent.** The model builds each pulse with an FFT, and the long tail of a lossy channel wraps round the window. On the 120 mm channel at ss the wrapped tail stood above 1e-4 of the small peak ahead of the launch, so the model took it as the pulse's onset and a slicer asked for bits not yet sent. A pulse's onset is now never taken before the launch edge.

**Planted slips that the logic bench does not catch.** Encoding the FIFO's Gray pointer with a left shift instead of a right one starts the read side one entry off. In the model the synchroniser never resolves late and the delay codes move a wire clock by less than a third of its period, so a word of margin remains and every case of the logic bench passes. It shows the limit of a bench without metastability. Taking a code as common to both slicers when either passes, rather than both, failed two cases (``two-eyes`` and ``rx-restart``) on one set of typical block parameters and none on the next, before ``two-eyes`` gained its odd clock skew (below). The planted logic fault is the 8:16 stage that takes the demultiplexer bits as they come (``tests/faults/gearbox_pair_order.patch``), the slip of the pairing note above, which failed training with VERIFY in five of the eight cases. On the wire tile it failed five of the first eight cases again (long-and-short, two-eyes, rx-restart, payload and fifo-sweep), in a run made before ``prbs31-restart`` was added.

**The RX logic is too large for the flow's time.** A first configuration of the kit's stock ORFS flow (on the branch flow-wip, not on main) routed the TX die, 4,473 cells after synthesis and 5,874 after the flow's repairs, with no violation and +51 and +19 ps of worst setup and hold slack over the slow and fast corners. It met setup only after the gearbox and the swing register took each word on the clock_1p5 edge that starts the next word, because the word clock's tree lagged clock_1p5 by about 440 ps, and that RTL change has not landed. Its detailed routing alone took 3,097 CPU-s on one thread. The RX synthesises to 74,356 cells with 11,352 registers, 5,471 of them in the 32 slicer trainers with their checkers, 2,049 in the 16 word aligners, 1,568 in the wire trainers and 1,472 in the FIFOs, so at the TX's rate it needs about 14 CPU-hours of detailed routing. The per-wire logic must shrink, or one wire must be hardened as a macro and placed sixteen times, before the flow can run as a bench.

**The wire tile.** The RX logic is now one tile, ``rx_wire``, placed sixteen times around a common part (``rtl/README.md``). After the stock flow's synthesis at CORNER = WC (``flow/synth_cells.sh``) the tile is 3,333 cells with 391 registers, the common part 1,996 cells and the TX die 4,473, against budgets of 3,000, 3,000 and 5,000. The per-slicer 16-bit error counters became error flags and one counter a wire, the density limits became constant compares, the checkers and the aligner read one history of the interleaved stream, and the phase and threshold sweeps share their run registers. That took the wire from 4,511 cells to 3,489 in a first attempt, 3,379 in a second and 3,333 in a third, which started from a breakdown by part. The count moves by up to about 100 cells with small rewrites that ABC maps differently, and ABC's area script, a longer ABC clock target and a dozen exactly equivalent rewrites gave nothing (``rtl/README.md`` lists them). The rest must come from a structural cut in the aligner, the FIFO or the two sweeps' tracking. The tile stays over its budget and stands in ``signoff/pending`` as ``rx-wire-cells``.

**The flow's fast view of the tile was slow.** The flow writes a hardened block's Liberty for each corner in one session with every scene loaded, and the tile's fast view then carried the slow scene's delays (a clock to output of 359 ps against 177 ps with the fast scene alone). The RX die would have repaired hold at the fast corner against slow delays. The die's configuration now writes the fast view again in a session of its own before the die is synthesised (``doc/flow.rst``).

**The tile's word domain missed its period.** With the per-word figures and the count controls taken straight from the command, the tile's word-clock paths missed setup at the slow corner once placed. One register stage on them fixed it and cost 152 cells (3,485 against 3,333), and training keeps its steps and its time in the logic bench.

**The RX die's register read.** The read runs from ``reg_address`` through a tile's field mux and the wire mux to ``reg_read_data`` without a register, about 840 ps at the slow corner, and with a quarter of the word period outside the die at each end it missed setup by 170 to 179 ps. The host now holds the address two word cycles before it samples, and the SDC takes the read as a two-cycle path, which has not run through the whole flow yet. A 3 ps hold miss at slow on the register bus came from detailed routing after hold repair on global routes, and with a 15 ps hold margin the die met hold with +16.5 ps.

**The TX die in the flow.** The tree builder crashed on a generated clock at the divider register's output, so the word clock now comes from a divider register of its own through a kit buffer, with the generated clock on the buffer. The timing-driven global placer then aborted in OpenSTA's required-time search, so placement is driven by wire length. Pin access on abutting ASAP7 cells cost most of the routing time (detailed routing 2,442 CPU-s in one run), and one free site beside each cell with global routes kept mostly off M2 and M3 took the whole TX run from about 50 to 29 CPU-minutes.

**The RX die's detailed routing.** Sixteen tiles with the common part in a channel routed with no violation, but the die's detailed routing took 90 to 97 CPU-minutes, because its first two iterations left 1,485 and 558 violations around the tiles' edge pins. The flow then took about 162 CPU-minutes against its 90 and ran outside CI. The TX die's free sites and routing settings later brought the RX die to 101.0 CPU-minutes (run rx-die/r1), and wider pin spacing on the tile's edges has not been tried. In the CI run of commit 9fd650a, on four threads, the same die's detailed routing took 43.0 CPU-minutes and the whole die 46.7, on the same die configuration; the run did not separate what of the difference is the machine and what the thread count.

**The flow bench on one thread.** The flow bench entered CI once a whole run of commit 6460a5e, on four threads a die with a CI run sharing the machine, took 77.1 CPU-minutes and met every flow row. The first run of it under ``signoff sim`` (run lead/flow_sim, commit 60d8b6e) met the same rows with the same slacks but took 70 minutes of wall time and 85.9 CPU-minutes, because signoff sets OMP_NUM_THREADS=1 for every bench and ``nproc`` obeys it, so each die ran on one thread. The RX die's detailed routing alone took about 45 minutes there, and with the flow starting behind CI's first benches that would have made it CI's longest run and put it near its own time-out. The script now counts the machine's threads without that variable and gives each die half of them. The earlier runs that took about 158 CPU-minutes were made on slower or busier days, and the same committed configuration has since taken 77.1 and 85.9. In the CI run of commit 9fd650a, on four threads a die, the bench took 26.6 minutes of wall time, 80.2 CPU-minutes and a peak of 7.18 GB with CI's other benches sharing the machine, and met every flow row (``doc/flow.rst``).

**The two-eyes case did not pin the one-eye rule.** The phase step takes a code as common only where both slicers pass. With that rule broken to either slicer (``slicer_pass[0] || slicer_pass[1]`` in ``wire_trainer``, a local build), the case still passed on the committed typical parameters at seed 1. The characterised odd clock lags half a period by 9 to 12 ps at tt, which puts the odd slicer's runs 6 to 9 codes below the even slicer's, and the gap between eyes at 64 words a code is about 7 of the 73 codes to a UI. The union of the two slicers' passing runs therefore only just spans the gap. At seed 1 it did, the common run covered the whole sweep, and both slicers were centred in the truncated eye at the top of the sweep (even windows 117 to 127 and 123 to 127), where verify happened to pass. At seed 2 the same build failed VERIFY. The model now takes a delay offset of the odd slicer alone, and the case gives its eight shifted wires an odd clock 0.15 UI (12.5 ps) late. Their odd runs then sit 16 to 22 codes below the even runs at tt and 14 to 18 at ss, against gaps of about 7 and 6 codes, and the two slicers still share at least 47 codes at tt and 31 at ss against a ``min_window`` of 14. The case also checks now that each wire's even and odd windows share ``min_window`` codes, since both hold the common run. With the skew the case gave these results.

==========  ====  ====================================  ========================================
Parameters  Seed  Both slicers pass (as committed)      Either slicer passes (local build)
==========  ====  ====================================  ========================================
tt          1     pass, done in 39.54 µs                fail, VERIFY at 39.32 µs
tt          2     pass, done in 39.56 µs                fail, VERIFY at 39.31 µs
tt          3     pass, done in 39.61 µs                fail, VERIFY at 39.36 µs
ss          1     pass, done in 39.50 µs                fail, NO_WINDOW in state 4 at 32.12 µs
ss          2     pass, done in 39.51 µs                fail, NO_WINDOW in state 4 at 32.13 µs
==========  ====  ====================================  ========================================

The tt file is ``tests/cases/logic/parameters_tt.txt`` and the ss file ``tests/cases/model/characterised_ss.txt``. The runs at ss are outside CI, which runs the logic bench at tt only. These runs were made on the logic before it was rebuilt as a wire tile. On the tile (``rx_wire``), with ``both_pass`` taken where either slicer passes in a local build, the case failed again at seed 1 with VERIFY at 39.31 µs on the tt file and NO_WINDOW in state 4 at 32.12 µs on the ss file.

**The density rule split PRBS31 eyes.** A slicer passed a sweep point only with 40 to 60 % ones in its 512 decisions (205 to 307). PRBS7 always gives 256 to 260, but one slicer's 512 decisions of PRBS31 hold anywhere from 84 to 325 ones, and about 1 window in 880 holds fewer than 205 (a count over one whole period of the sequence, run folder logic/density). An error-free point inside an eye then failed, and the threshold or phase step centred the slicer on the longer half of its run. This was the cause of the training testbench's ``prbs31`` misses, where four trims ended 5 to 10 codes from the middle of their eye (wire 8 even at 33 against 23.3, for example). The rule only has to reject a stuck or dead stream, because any other wrong stream makes checker errors, so both point lengths now take 1/8 to 7/8 of their decisions as ones (64 to 448 of 512, 1,024 to 7,168 of 8,192). Verify's 1,024-word points used the same 40 % limit and would have failed a good PRBS31 link about once in a million points, since the sparsest window of 8,192 bits holds 3,212 ones. The activity step keeps its own rule. The tile came out of the stock flow's synthesis at 3,427 cells against 3,485 before (``flow/synth_cells.sh``, run folders logic/cells_new and logic/cells_old).

The logic bench's new case ``prbs31-centres`` checks every trained delay and trim of a PRBS31 training against the middle of its eye in the model (``doc/model.rst``). In a local build of the RTL of commit 6460a5e with the present bench (run folder logic/old), it failed at seed 1 on the tt file, with five delays 2.5 to 12.5 codes and five trims 4 to 12 codes from their middles against 2 allowed (for example wire 11 odd at delay 66 against 53.5, and wire 0 even at trim -13 against -1). On the same build the training testbench's ``prbs31`` case failed as before. With the new limits the logic bench's case passes with every delay within 1 code and every trim at its middle, and the ``prbs31`` case passes its 3-code trim check.

**Verify never judged its first point.** Verify counts 1,024 words at the trained codes as its first point, but the evaluation of that point only cleared the verify flag, so four of its five points were judged and the trained codes themselves never were. The first evaluation now sets the flag from its own counts, as every later point adds to it. The training testbench's ``verify_first`` case flips 7 even decisions of wire 4 from word 256 of that count and nowhere else. On the RTL of commit 6460a5e (run folder logic/old) training ended done, and now it ends in fail with VERIFY in state 5.

**The logic bench named the slicers the wrong way round.** The link records each slot's odd decision, made a UI earlier, ahead of its even one, but the bench's decision count took even record positions as the even slicer. Only the slicer names in the misses of ``long-and-short`` were affected, since the other cases add both slicers. The first run of ``prbs31-centres`` measured each slicer against the other one's eye and missed every delay by 6 to 8 codes. The count now takes even positions as the odd slicer.

The training testbench now runs inside the logic bench (``bench/logic.sh``), so its cases count in the logic row (``rtl/README.md``, Tests). On commit 88c67e6 every one of the 17 cases passed, and with the planted logic fault (``tests/faults/gearbox_pair_order.patch``) applied to a copy, 10 failed: seven of the bench's and the testbench's ``normal``, ``restart`` and ``prbs31`` (run folders logic/final and logic/fault).

Open items
----------

Each item still in ``signoff/pending``, with its best figure and what has been tried. The tile's cells and the block benches' CPU time, both budgets of the architecture rather than rows, and the swallowed clock pulse have three recorded attempts, and the others have none yet, so the slice is not ready for a release.

Far-end swing at ss with R and C at -15 %
   Best figure 187.6 mVpp against 200, with the far end in a fixed 50 Ω (tx bench at ``ss_passive_low`` on commit d73aa6e, run folder ``tx/tx_ss_passive_low_a4``, schematic). The charge-pump driver's swing is its packet charge into the back termination and the line, so it falls with the back termination, and the driver would need about 7 % more charge at full code there. The stronger segment (Transmitter, Too little drive into 50 Ω at ss) raised it from 174.1 mVpp on the same bench, but it was sized for the locked ss corner and is not an attempt at this case. A larger segment costs energy at every corner, so the candidate is a larger segment together with a swing code trained per corner, which brings the energy at tt back down.

Termination headroom at ff, 0 °C, with R and C at +15 %
   Best figure 165.1 mV of I0/gm against 170 (same run). The leg current follows Rcore, so the current density, and with it I0/gm, falls when the resistors are high. No attempt has been made yet. The note on the termination's headroom above shows that only current density raises I0/gm on the gm plateau, so the leg must get fewer fins at the same current.

Restore duty error at ff, 0 °C, with R and C at +15 %
   Best figure 2.28 ps against 1.7 with 41 mV at the restore input (same run). It comes from the trunk driver's P to N ratio on the 64 fF trunk. No attempt has been made yet.

Swallowed clock pulse on a coarse code step
   Seen at ss in the characterisation's code sweep (``bench/characterise/clock_sweep.sp``), and in a code-step walk on the combinational decoder, which lost 16 edges at ss and moved an edge by 29.9 ps at tt. The model does not simulate it, and training walks the codes with the clock running, so a lost pulse on the even clock would also cost the wire clock an edge. Three recorded attempts on a registered interpolator with Gray code pins met the walk's rows but not the lane's start at ff together with the walk and the delay line's monotonicity (Clock path, Registered interpolator, not merged).

Cells of the RX wire tile
   Best figure 3,333 cells against the architecture's 3,000 after three recorded attempts (``rtl/README.md``), 3,485 once a register stage let the word domain meet its period at the slow corner, and 3,427 today with the wider density limits (both above), a drop within the mapping's noise. The cut of about 500 cells must come from the aligner, the FIFO or the two sweeps' tracking.

Block benches' CPU time
   The architecture allows 150 CPU-seconds a corner for a block bench and for the characterisation. In the CI run of commit eb165a4 only the delay bench at ss with doubled loads missed it (151.8), and in that of commit dcc859c the characterisation took 151.0 to 167.4 in four of its ten runs and the delay bench 156.8 at ss with doubled loads, while the same scripts ran 117.8 to 142.9 in the first run. In the CI run of commit 3626829, which changed only documents, every one met it (characterisation 110.5 to 135.4, delay bench 94.5 to 123.2), so the budget holds in one CI run of three. Four attempts each are recorded, for the characterisation in ``doc/characterisation.rst`` (Cost) and for the delay bench under Clock path above. In both benches nearly every time point sits at the 2 ps largest step with three to four Newton iterations, and a larger step moves the delays by tenths of a picosecond. Half of the delay bench's devices are the interpolators' code decoders, which hold still through every run, so the mend of the interpolator's code path is where more can come from.

   The slicer bench on the drawn trim (commit 1787ce8) took 151.2, 132.1, 139.5 and 158.5 CPU-seconds at tt, ss, ff and ss with doubled wire loads, each run beside another bench, 157.0 in a second run at tt, and 138.7 in a third beside the bench of commit fc3c2fb, which took 129.2. The trim adds about 7 % (Slicers, latches and demultiplexers, Slicer bench on the drawn trim).

Doubled-wire lane at ss
   The first run of ``make wires`` at ss stopped at the lane's transient operating point on the codes that the model trained there (``doc/wire_loads.rst``). No attempt has been made yet.

