Crossed corners
===============

The locked corners pair slow transistors with a hot die and high R and C (ss), and fast transistors with a cold die and low R and C (ff). The specification's ranges (0.7 V ±5 %, 0 to 105 °C, ideal R and C ±15 %) also allow the other pairings, and several of our blocks are set by a resistor or a threshold in a way that the locked corners never stress. Once, outside CI, we run each block's shortest bench at four crossed corners and hold every figure to its row.

Corners
-------

===================  =======  ======  ===========  ==============  =================================================
Corner               Process  Supply  Temperature  rscale, cscale  What it stresses
===================  =======  ======  ===========  ==============  =================================================
``ss_cold``          ss       0.665   0 °C         1.0             Slow transistors at their highest threshold, which ASAP7 reaches at 0 °C, not at 105 °C.
``ff_hot_low``       ff       0.665   105 °C       1.0             Fast transistors at the lowest supply, with the most leakage and the lowest bias points.
``ss_passive_low``   ss       0.665   105 °C       0.85            Slow transistors with the lowest resistors. A gain of gm·R and a swing into a resistor are at their least, and RC zeros at their highest.
``ff_passive_high``  ff       0.735   0 °C         1.15            Fast transistors with the highest resistors. Gains and swings are at their largest, and a current set by a resistor gives the least current density.
===================  =======  ======  ===========  ==============  =================================================

These corners are not the specification's. They live in ``bench/studies.toml`` beside the other studies, never in ``signoff/``, because CI runs every configuration there. The wire loads stay at ``wire_x = 1``.

Running the pass
----------------

``make crossed`` runs ``bench/crossed.sh``, which runs ``signoff sim bench/studies.toml BENCH --corner C`` for every bench below at each crossed corner. Corners of one bench always run in turn, because they share the run folder ``build/signoff/studies.sim.BENCH``, which each run empties. After each run the script copies the printed figures to ``build/crossed/BENCH.CORNER.txt`` and the run's deck, netlist, logs and ``git status`` to ``build/crossed/runs/BENCH.CORNER/``. It then writes ``build/crossed/figures.csv`` (every printed figure, with its row and verdict where there is one) and prints the table. ``-j 2`` runs two benches at once (``CROSSED_JOBS=2 make crossed`` does the same), ``-c`` picks corners, arguments pick benches, and ``-n`` judges the saved figures again without simulating. The script exits non-zero on any failure.

========  =============================================================  =========================================
Bench     Blocks                                                         Figures judged
========  =============================================================  =========================================
ctle      ``rx_termination``, ``rx_ctle``                                boost at codes 0 and 15
tx        transmitter slice into the long channel                        far-end swing, offset, bit errors
frontend  pad, termination, CTLE and ``rx_bias`` with long runs          compression, common modes, I0/gm, offset
restore   forwarded-clock lane and restore                               duty error with input offset, edges
slicer    receive chain with both slicers, trim search over seeds        trimmed offset, samples
delay     restore, clock buffers, coarse line and interpolators          range, largest and smallest step
demux     slicers, latches, dividers and demultiplexers                  errors, failed measures
========  =============================================================  =========================================

Every row of the locked limits and of the project configuration whose figure one of these benches prints is judged by its name, with its own min and max. A row that the locked limits hold at one corner only (``corners = ["ss"]``) is a design target at every crossed corner here. Rows with ``at`` are left out. They belong to the doubled-wire study or keep a crossed case at a locked corner, where CI checks them. Counts that no row covers must be zero, because a bench that prints anything else has stopped working: ``tx.tx_bit_errors``, ``demux.demux_errors`` and ``demux.demux_failed_measures``. As in sign-off, a lone max met only by a negative value fails, except in dB.

A bench that exits non-zero, a row's figure that is not printed, and a deck that does not exist all count as failures. The last is reported as "not run".

The slicer bench runs 8 seeds here (``SLICER_SEEDS=8``) instead of 20, to keep the pass near 60 CPU-minutes. Seeds 1 to 8 draw the same mismatch as the first eight of the locked run, and the samples row is judged against 8.

Final pass
----------

The figures below come from ``make crossed`` at one job on commit ``a84c0f3`` with a clean tree. They are schematic figures, each from its own bench at the crossed corner named, run through ``signoff sim bench/studies.toml`` in the run folders ``build/signoff/studies.sim.BENCH`` and copied to ``build/crossed``. Each bench ran on one netlist at all four corners, and ``figures.csv`` gives its hash. Two lane commits landed while the pass ran, so the later runs record a newer commit, but they changed only the lane and step-check scripts and documents.

Rows marked "ss" hold only at the slow corner in the locked limits and are design targets here. The samples row is judged against the 8 seeds of this pass. Three figures fail and are shown in bold.

=================================  ============  ==========  ============  ==============  ===============
Figure (schematic)                 Row           ss_cold     ff_hot_low    ss_passive_low  ff_passive_high
=================================  ============  ==========  ============  ==============  ===============
``tx.far_end_swing_mvpp``          ≥ 200 (ss)    204.2       232.6         **159.3**       318.7
``tx.tx_offset_pct``               ±3            -2.54       2.75          -0.59           2.35
``tx.tx_bit_errors``               0             0           0             0               0
``ctle.boost_min_db``              ≤ 1.0 (ss)    0.245       0.166         0.310           0.043
``ctle.boost_max_db``              ≥ 6.0 (ss)    8.16        7.87          6.47            9.90
``frontend.compression_pct``       ≤ 10 (ss)     2.76        7.75          2.54            9.71
``frontend.cm_term_v``             0.30 to 0.60  0.454       0.469         0.484           0.502
``frontend.cm_ctle_v``             0.30 to 0.60  0.498       0.513         0.502           0.559
``frontend.term_i0_over_gm_mv``    ≥ 170         265.6       185.4         296.9           **165.1**
``frontend.frontend_offset_mv``    ±5            0.22        0.21          1.03            -0.65
``frontend.bias_cg_ripple_mv``     ≤ 1           0.47        0.58          0.54            0.57
``frontend.bias_tail_ripple_mv``   ≤ 1           0.45        0.58          0.39            0.66
``restore.start_ns``               ≤ 3           0.77        0.54          0.79            0.52
``restore.edges_missed``           0             0           0             0               0
``restore.duty_error_offset_ps``   ≤ 1.7         0.28        1.57          0.17            **2.28**
``slicer.offset_trimmed_mv``       ≤ 12          1.32        0.83          2.34            0.87
``slicer.samples``                 8 here        8           8             8               8
``delay.range_ui``                 ≥ 1.0         2.15        1.63          2.32            1.42
``delay.max_step_ps``              ≤ 4.0         2.26        1.52          2.40            1.21
``delay.min_step_ps``              ≥ 0           0.49        0.52          0.51            0.50
``demux.demux_setup_ps``           ≥ 10          52.1        54.5          51.2            55.7
``demux.demux_hold_ps``            ≥ 10          60.0        58.2          60.3            57.5
``demux.demux_errors``             0             0 of 96     0 of 96       0 of 96         0 of 96
``demux.demux_failed_measures``    0             0           0             0               0
=================================  ============  ==========  ============  ==============  ===============

A few figures that no row judges help to read the failures below. They come from the same runs.

==========================================  ==========  ============  ==============  ===============
Figure (schematic)                          ss_cold     ff_hot_low    ss_passive_low  ff_passive_high
==========================================  ==========  ============  ==============  ===============
termination gain at 10 MHz (ctle), dB       -2.02       0.47          -4.33           3.00
pad to CTLE output at 10 MHz (ctle), dB     -0.39       1.46          -4.11           5.47
default-code boost (ctle), dB               5.74        5.41          4.42            7.01
trim step at the pad (slicer), mV           1.52        1.24          2.64            0.75
worst raw offset at the pad (slicer), mV    40.8        44.7          59.5            26.8
duty error without offset (restore), ps     0.10        1.12          0.14            1.51
offset at the restore input (restore), mV   23.3        29.6          16.6            41.1
==========================================  ==========  ============  ==============  ===============

The ctle bench first divided the source voltage drop by a fixed 50 Ω, while its source resistor follows rscale, so its input resistance was off by that factor at the two passive corners. It now divides by the source's own current. Rerun on the same commit (``bench/crossed.sh ctle``), the input resistance is 50.9 Ω at ``ss_cold``, 49.4 Ω at ``ff_hot_low``, 44.1 Ω at ``ss_passive_low`` and 54.7 Ω at ``ff_passive_high``, and no row judges it.

Failures and their causes
-------------------------

Three cases fail in the final pass. None is mended yet, and all three are listed in ``signoff/pending``. The proposed fixes were tried only where a scratch run says so. Those scratch runs were made during the first pass on copies of its netlists, whose figures for these three cases match the final pass, and none has been repeated since.

Far-end swing at ``ss_passive_low`` (187.6 mVpp against 200)
   The charge-pump driver's swing is set by its switch resistance against the load, which is the 50 Ω back termination in parallel with the channel and its 50 Ω far-end resistor. The back termination is the design's own resistor and follows rscale, and the far-end resistor is the specification's fixed 50 Ω. In the pass above the tx bench still scaled the far-end resistor too, which gave 159.3 mVpp. On commit d73aa6e, with the stronger segment and the fixed far end (design notes, Transmitter, Too little drive into 50 Ω at ss), the bench at ``ss_passive_low`` gives 187.6 mVpp and +0.24 % (run folder ``tx/tx_ss_passive_low_a4``, schematic), against 174.1 mVpp on commit f0a7160 with the same bench (``tx/tx_ss_passive_low_base``). The case therefore still fails and needs about 7 % more drive at full code. The swing register could then bring the swing back down at the fast corners, where 8 segments give 323.1 mVpp at ``ff_passive_high``, and energy per bit at tt must be checked after it. On the same commit ``ss_cold`` gives 218.2 mVpp and -2.09 %, ``ff_hot_low`` 253.4 mVpp and +1.87 % and ``ff_passive_high`` +1.71 % (``tx/tx_CORNER_a4``).

Termination headroom at ``ff_passive_high`` (I0/gm 165.1 mV against 170)
   The leg current is a copy of the bias core's current, Vgs(``Ncore``)/``Rcore``, so at rscale 1.15 it falls to 447 µA against 591 µA at ff. Fast transistors at 0 °C also have the highest gm/I, and together they give the lowest I0/gm. Only current density raises I0/gm (see the design notes, Receive front end), and at fixed drop across ``Rload`` a higher I0/gm costs gain. An operating-point estimate in a scratch copy, with a 16-fin leg at the same current (bias copy at 1/4, that is ``Ncg`` at 4 fins, ``Rcg`` at 109 Ω and ``Nmirror_cg`` at 55 fins, and an 8-fin replica) and the loads raised to 540 Ω and 1080 Ω, gave I0/gm of 193 mV at ``ff_passive_high`` and at least 193 mV at every locked and crossed corner. The termination gain fell by 0.4 to 0.75 dB and its output common mode stayed between 0.44 and 0.48 V. The frontend, ctle and slicer benches have not been run on it. Note that compression at ``ff_passive_high`` (9.71 % against 10) is also close.

Restore duty error at ``ff_passive_high`` (2.28 ps against 1.7)
   Without any offset the duty error is already 1.51 ps here, against 0.10 to 1.12 ps at the other crossed corners. It follows the trunk driver's P to N imbalance times the edge time on the 64 fF trunk, and with cscale at 1.15 the trunk is at its heaviest. The trunk driver's PMOS is now 40 fins, because 38 fins gave 2.7 ps at ss, so any change of the P to N ratio must be checked at ss as well as at the fast corners. The bench also sets its offset at the pad (30 mV), which reaches the restore input through the termination's gain. That gives 41.1 mV here and only 16.6 mV at ``ss_passive_low``, so the ``ff_passive_high`` figure is taken with more than the row's 25 mV and the ``ss_passive_low`` figure with less, which does not test the row. A fix needs a faster trunk edge (a stronger trunk driver), or a P to N ratio set at the fast corners. The bench should set the offset at the restore input for each corner.

Two cases of the first pass are mended.

Largest boost at ``ss_passive_low`` (first pass 5.997 dB against 6.0, now 6.47 dB)
   The boost at code 15 comes from the zero of the degeneration, 1/(Rs·Cdegen). With R and C both at 0.85 the zero sits 38 % higher than at nominal, and with ``Cdegen`` at 110 fF the boost at 6 GHz fell from 7.74 dB at ss (R and C at 1.15) to 6.00 dB on the same transistors. ``Cdegen`` is now 130 fF. Code 15 gives 6.47 dB at ``ss_passive_low`` and 7.97 dB at the locked ss corner, and code 0 gives at most 0.43 dB. The default code boosts 0.4 to 0.5 dB more than in the first pass at every crossed corner, which the lane's boost code must allow for. The ctle bench's source resistors and slicer loads now follow rscale and cscale too. We keep the case as the project row ``ctle_boost_max_passive_low_db`` (at least 6.0 dB at ss with rscale and cscale at 0.85), so CI checks it.

Slicer bench stopped at ``ss_passive_low`` (now 2.34 mV against 12)
   The bench stopped because the nominal trim step at code +63 lay beyond its search span of ±0.3 V at the source (about ±150 mV at the pad). The cause is the front end's gain, which is lowest here. The termination's gm·Rload falls with Rload at 0.85 on slow, hot transistors, and pad to CTLE output is -4.11 dB at 10 MHz, against +5.47 dB at ``ff_passive_high``. The trim step referred to the pad therefore spreads from 0.75 to 2.64 mV. The nominal search now spans ±0.5 V with one more bisection step, and at ``ss_passive_low`` the bench completes with 8 seeds, a worst raw offset of 59.5 mV and a worst trimmed offset of 2.34 mV at the pad. The block itself did not change. The wider span is part of the slicer bench that sign-off runs at every locked corner, and ``slicer_offset_trimmed_mv`` and ``slicer_samples`` remain its rows.

The failed measure in the demultiplexer bench at ``ss_cold`` is gone as well. The bench has been finished, and the odd stream was redesigned so that the odd decision is captured half a period after it is made. Every crossed corner now gives 0 failed measures, 0 errors in 96 bits, and at least 51 ps of setup and 57 ps of hold against the 10 ps of ``demux_setup_ps`` and ``demux_hold_ps``.

Other figures are worth watching because they sit close to their rows: the transmitter offset at ``ff_hot_low`` (2.75 % against ±3), the restore duty error at ``ff_hot_low`` (1.57 ps against 1.7), the compression at ``ff_passive_high`` (9.71 % against 10), the far-end swing at ``ss_cold`` (204.2 mVpp against 200) and the largest boost at ``ss_passive_low`` (6.47 dB against 6.0).

Once an open case is mended it can be kept as a project row in the same way as the CTLE case, with ``at`` on a locked corner, for example ``corners = ["ss"]`` with ``at = {rscale = 0.85, cscale = 0.85}`` for ``ss_passive_low`` or ``corners = ["ff"]`` with ``at = {rscale = 1.15, cscale = 1.15}`` for ``ff_passive_high``.

Cost
----

CPU-seconds for each run of the final pass are listed below. The whole pass took 3917 CPU-seconds (about 65 CPU-minutes) and 66 minutes on the clock at one job. The delay bench takes 28 CPU-minutes of it, and the demultiplexer bench, which was added after the pass was planned, about 12.

========  =======  ==========  ==============  ===============
Bench     ss_cold  ff_hot_low  ss_passive_low  ff_passive_high
========  =======  ==========  ==============  ===============
ctle      1.4      1.2         1.3             1.4
tx        232.6    210.6       168.7           165.5
frontend  37.4     29.0        34.8            29.4
restore   35.6     30.4        28.5            37.1
slicer    128.1    99.9        115.0           127.5
delay     464.0    340.0       485.5           388.2
demux     181.6    141.2       214.9           186.4
========  =======  ==========  ==============  ===============
