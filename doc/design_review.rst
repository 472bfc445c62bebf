Design review
=============

The plan was given to reviewers who had no part in it, with only the requirements and the plan. They worked concrete cases through it by hand and reported the faults they could show. The plan was then changed. The table keeps each finding, what we did about it and the test or run that shows it closed. A figure names the run that made it and whether it comes from the schematic or the model. Where the covering part is not built yet, the table says which part will cover it, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The flipped plate of each flying capacitor carries parasitic capacitance, so the charge-pump transmitter has an offset of about Cpara/Cdrive (ground-referenced link slides, 22 and 23), about 10 % of the swing. It exists only while the capacitors switch, so the quiet-line offset calibration cannot see it.
     - blocking
     - Unequal HI and LO drive capacitance in ``tx_driver_segment``, a threshold step in training with PRBS running, and a ±75 mV trim range.
     - ``tx`` bench, ``tx_offset_pct`` (schematic, every corner). Lane errors at every corner on trained codes. The logic's threshold step, run on the model.
   * - R2
     - A DC offset on the forwarded clock (transmitter offset, bias, restore mismatch) turns into duty error, about 20 ps for 22.5 mV, against a 1.7 ps budget, and one delay code served both slicers.
     - blocking
     - AC-coupled ``rx_clock_restore``, and separate even and odd interpolators and codes.
     - ``restore`` bench, ``duty_error_offset_ps`` with 25 mV at the input (schematic). Lane eye width at ss.
   * - R3
     - A termination gain of 2 on ±112 mV puts 450 mVpp into a 0.665 V front end, cutting off the common-gate device on runs of ones and pushing the CTLE out of its window on runs of zeros.
     - serious
     - Termination gain about 1 with I0/gm of at least 170 mV, CTLE linear over ±150 mV at ss, common-mode levels budgeted at ss.
     - ``frontend`` bench at ss with ±112 mV runs, printing compression and both output common modes (schematic).
   * - R4
     - The common-gate bias current flows into the line, so the main leg and a replica with 2·R_t see different source resistance, 26 to 44 mV of offset at the pad.
     - blocking
     - Replica source resistance 2·(R_t ∥ (50 Ω + R_line)) of the long channel, the front end's offset carried into the model, and the mismatch run drawn over the whole receive chain.
     - ``frontend`` bench, ``frontend_offset_mv`` per corner, and the ``slicer`` bench over the whole chain (schematic).
   * - R5
     - Sixteen taps for 128 codes left codes 121 to 127 without a tap, eight alternating fine steps need nine weights, and RVT pairs at ss made steps of 3.5 to 4.5 ps.
     - blocking for the step and monotonic rows
     - SLVT pairs, nine taps for eight coarse steps, 16 fine steps with 17 weights, tap spacing no longer than the tap edge time.
     - ``delay`` bench over all 128 codes at every corner (schematic).
   * - R6
     - Demultiplexers retimed into one fixed word clock captured on transitions while a wire's delay code swept its clock.
     - blocking
     - Each wire's demultiplexers and dividers run on its own delayed clock, and its words cross into the word domain through a four-entry Gray-pointer FIFO.
     - The lane at every corner (schematic). Logic bench case ``fifo-sweep``, one wire's codes walked over 0 to 127 and back with no word lost or repeated (model).
   * - R7
     - Budgeting timing from the 0.40 UI eye row leaves 0.23 UI at 1e-12 with 1 ps rms jitter, against the 0.25 UI row.
     - blocking for ``open_ui_long`` at ss
     - Timing budgeted from the BER row, with a 0.50 UI target at the slicer input at ss.
     - Lane eye width at ss (schematic). Model bench ``open_ui_long`` at every corner (model).
   * - R8
     - A 12-code error-free run of 1024 bits passed training, and an all-zero stream passes a self-synchronising checker.
     - serious
     - Ones-density check (DEAD_STREAM), a ``min_window`` register and a verify step at shifted codes (VERIFY).
     - Logic bench cases ``dead-data-wire`` and ``beyond-reach``, and the model bench's ``unreachable_fail_reported`` (model).
   * - R9
     - The crosstalk budget left out the CTLE's gain at 6 GHz, where far-end crosstalk sits.
     - serious
     - Crosstalk budgeted at the CTLE's 6 GHz gain with the aggressor stated, and 100 mV of eye before crosstalk.
     - Channel test holding far-end crosstalk at -28 dB at 6 GHz (model). Lane eye height at ss with the aggressor (schematic).
   * - R10
     - CI reached about 31 minutes on 8 cores once the model and the planted faults were counted.
     - minor
     - Faults aimed at single-corner rows and short benches, and CI wall time recorded at each change.
     - CI wall time in the README's results.

Second review
-------------

A second reading of the plan worked five more cases by hand. Each held for the plan as written, and each now has a case in the logic bench or the lane.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss the 128 codes span about 2.2 UI, so a sweep can hold two eyes. If the even slicer takes one and the odd slicer the other, the odd slicer samples a whole UI late and the output repeats every other bit. PRBS7 decimated by two is still PRBS7, so separate even and odd checkers pass.
     - blocking
     - Choose one eye per wire from the codes where both slicers are error-free and centre each slicer in it. Verify checks the interleaved stream.
     - Logic bench case ``two-eyes``: eight wires moved so that the sweep holds two eyes, their odd clocks 0.15 UI late, every one trained on a single eye with the odd slicer one UI after the even one, even and odd windows sharing ``min_window`` codes, and no error on the interleaved stream (model). With the rule broken to either slicer in a local build the case fails at tt (VERIFY) and at ss (NO_WINDOW), on the wire tile and on the logic before it (design notes, Logic and link model).
   * - C2
     - The training loops count time-outs in the word domain, which is divided from the forwarded clock. A dead or unreachable clock wire stops the time-outs, so status stays at zero with neither done nor fail.
     - blocking
     - A watchdog on a clock local to the RX die sets fail with cause NO_CLOCK. The model passes its clock through the channel and gains a dead-clock case.
     - Logic bench case ``dead-clock-wire``: NO_CLOCK 0.65 µs after reset release, and after a stop in the phase step (model).
   * - C3
     - Nothing switches the link from PRBS to user words, and each wire's word boundary comes from its own divider reset, so a user word can arrive rotated by any of 16 positions.
     - serious
     - A payload select and an alignment word sent after Verify. Each RX wire slips bits and words until it matches.
     - Logic bench cases ``payload`` and ``fifo-sweep``: fixed and counting words on every wire with none lost, repeated or rotated (model).
   * - C4
     - A restart on the RX die alone runs the offset step on live PRBS. While a trial trim lies inside the eye, the majority vote follows the data, and the trim can end about 48 mV off.
     - serious
     - The RX confirms a quiet line before the offset step and PRBS activity before the phase step, each with a time-out, and the way the TX is held quiet for a restart is defined.
     - Logic bench case ``rx-restart``: the procedure in ``rtl/README.md`` trains again with trims within 3 codes, and a restart on live PRBS ends in TIMEOUT in the quiet check (model).
   * - C5
     - The aggressor's PRBS31 from an all-ones seed makes only six transitions in its first 116 bits, and launched in step with the data its far-end pulses fall near the victim's crossings, so the lane could see almost no crosstalk.
     - serious
     - The lane's aggressor starts from a stated seed past its sparse start and is timed half a UI from the data. The worst aggressor phase is to be found on the model.
     - The model bench's ``aggressor_phase_ps``, the phase of least eye height, which the ``lane`` bench then uses (model and schematic).

Review of the first lane
------------------------

The first landing was read again once every leaf existed, with the whole transistor lane in view. The review ran the landed lane deck itself and found eight faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane never finished under signoff. At a 1 ps largest step the 3018-device slice cost about 150 CPU-seconds a simulated ns, and at 5 ps the step collapsed to "timestep too small" during the first divider activity.
     - blocking
     - The transmitter's segments are grouped by enable with device multiplicity and the fifteen other wires' clock shares are one folded buffer (1970 device instances). The lane uses Gear with a 2 ps largest step and 0.15 fF on every node, starts from the operating point of every block, and releases the receiver's reset at 2 ns. The collapse is a Newton update that nothing limits in the kit's model or in ngspice (design notes, Lane).
     - The lane's ``cpu_seconds_per_bit`` at every corner, recorded in the README. ``make stepcheck`` against a 1 ps reference (``doc/lane.rst``). The ``step_collapse`` testbench of the studies configuration.
   * - L2
     - About 60 caps stood on about 1550 nets, and the forwarded-clock trunk carried no wire load at all.
     - serious
     - ``.option cshunt=0.15f`` in the sign-off options puts the local load on every node, and the longer nets carry stated loads with their lengths: the RX clock trunk 64 fF (160 µm each way), the word clock 20 fF (100 µm), the TX clock 16 fF a side (80 µm).
     - Every bench (the options are in every deck's header). Block figures that moved are in the design notes.
   * - L3
     - ``rx_bias`` had no decoupling on ``bias_tail`` or its core, while the CTLE tails' sources swing with the data.
     - serious
     - Decoupling in the bias and in every lane, with the output branches at twice the current.
     - ``frontend`` bench rows ``frontend_bias_cg_ripple_mv`` and ``frontend_bias_tail_ripple_mv``, at most 1 mV at every corner (schematic).
   * - L4
     - The slicer trim DAC uses ideal resistors of 3.2 to 102 MΩ, which the kit cannot draw.
     - minor
     - Replaced by a trim that can be drawn: an R-2R ladder of 100 and 200 kΩ for each trim level, balance and input resistors of at most 200 kΩ, and a MOS capacitor of 300 fins on each trim gate (design notes, Slicers, latches and demultiplexers).
     - Slicer bench on commit 1787ce8 (run folders ``trim/runs/slicer_1787ce8/tt``, ``ss``, ``ff`` and ``ss_wire_x_2``, schematic): 1.07, 1.67, 0.76 and 1.41 mV after trim at tt, ss, ff and ss with wire_x = 2, against 12, from 44.3, 56.6, 37.1 and 56.6 mV before trim, 20 samples each. Datasheet, Slicers.
   * - L5
     - ``channel/`` solved its fit's normal equations with its own pivoted Gauss-Jordan.
     - minor
     - Replaced by Eigen 3 (QR for the branch fits, Cholesky for the fit steps, Eigen matrices for the ABCD cascade). The committed netlists are unchanged byte for byte.
     - Channel tests (loss within 0.2 and 0.3 dB, crosstalk within 1 dB, pulse against an inverse FFT).
   * - L6
     - The data transmitter uses 0.61 pJ/bit at tt against the plan's 0.54.
     - minor
     - None yet. The whole lane's energy stays within its row.
     - ``tx`` bench energy, lane ``energy_pj_per_bit`` at tt (schematic).
   * - L7
     - The forwarded clock reached full rate 4 to 9 ns after the receiver's reset, and the complement output first toggled 9 ns after it at ss.
     - serious
     - The restore's coupling node is held at the trip point by a replica inverter through 16.5 kΩ, and the complement is split from the first stage.
     - ``restore`` bench rows ``restore_start_ns`` (at most 3 ns) and ``restore_edges_missed`` (0) at every corner, driven with 160 mVpp at the pad from the DC operating point (schematic).
   * - L8
     - At ff the lane put 52 of 211 bits wrong, every one in the odd positions.
     - blocking
     - A slicer-lane bench with a clean clock at ff gave no error at codes 64 and 64, and the lane's pattern came back only with a clock of 29 % duty, where both slicers took the same bit. The restore's slow start and its duty drift (L7, and the lane's start in the design notes) are the cause found. The odd decision is also now captured half a period after it is made and retimed with the even one, which raised the weakest hold margin from 23.9 to 57 ps at ff.
     - ``demux`` bench margins at every corner and at the crossed corners, and the lane at ff (schematic).

Review of the logic and the model
---------------------------------

The logic, the link model and the logic bench were read and run together once all three existed, with the block parameters of the three corners. Six faults were found and mended.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The 80 mm channel of the plan is not beyond reach. It trained at every corner in the model, with an opening of 0.41, 0.42 and 0.26 UI at an estimated BER of 1e-12 at tt, ss and ff, because the front end gives the long channel's pulse a 343 mV main cursor at tt.
     - serious
     - The channel beyond reach is 120 mm of the same line, three times the long channel, where the worst-case eye is closed by 85 mV at ss. The 80 mm result is kept as a reach figure in the model bench's notes.
     - Model bench ``unreachable_fail_reported`` at every corner, logic bench case ``beyond-reach`` (model).
   * - M2
     - With the activity step's trims 8 codes (about 10 mV) from the offset result, crosstalk alone toggled a dead wire's slicers at two aggressor phases, so training went on and failed later with NO_WINDOW instead of DEAD_STREAM.
     - minor
     - The activity trims are 16 codes (about 20 mV), above the crosstalk at the slicer and far below the data.
     - Logic bench case ``dead-data-wire``, at 22 aggressor phases and on the short channel (model).
   * - M3
     - An activity step that timed out with no wire live ended in TIMEOUT, which is not one of the causes a channel beyond reach must report.
     - minor
     - A time-out of the activity step reports DEAD_STREAM whether some wires are live or none.
     - The logic's own training testbench (``rtl/tb/training_test.sh``), case ``unreachable``.
   * - M4
     - The transistor demultiplexers pair each even decision with the odd decision made one UI before it (``doc/lane.rst``), while the logic read every slot as even then odd. The interleaved checker of the verify step and the word alignment would then have seen every pair swapped on silicon, although the model, which paired the other way, passed.
     - blocking
     - The 8:16 stage holds the even stream back one slot, so every pair is in time order, and the model delivers the decisions paired as the demultiplexers do.
     - Logic bench, every case that trains (model). The model's test of delivered decisions.
   * - M5
     - On a 120 mm channel at ss the model stopped with "a decision needs a bit not yet launched". The long tail of the pulse wraps round the FFT window and passed 1e-4 of the small peak ahead of the launch, so a slicer asked for bits not yet sent.
     - serious (model)
     - A pulse's onset is never taken before the launch edge.
     - Model bench at ss, logic bench case ``beyond-reach``.
   * - M6
     - The model's reader refused a trim table that did not rise with the code, so a slicer whose trim does not work stopped the model bench instead of failing its training.
     - minor (model)
     - The table is taken as measured, and training shows the fault.
     - Planted fault ``slicer_trim_ladder_drive`` (train_time_long_us). Applied to a copy of commit 1787ce8, the model bench at tt ended in TIMEOUT with 999 µs (run folder ``trim/fault/run_tt``).

Review of the logic's implementation and the flow
-------------------------------------------------

The built slice was measured first (its CI run, the stock flow on the TX die and on one wire of the RX logic as it then stood), and the change to the plan was then read with the specification. The plan carries each fix. Rows F3, F5 and F11 are the flow's. The flow bench ran outside CI until the review of the wire tile's training (T3 below), and is in CI from commit 60d8b6e, first run there in the CI run of commit 9fd650a (``doc/flow.rst``). Rows F8 and F9 are open items of the receiver and the transmitter, and F10 was one until the trim was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The RX logic was 74,356 cells with 11,352 registers after the flow's synthesis, most of it in the 32 slicer trainers, the 16 word aligners and the register read mux. At about 0.38 CPU-s a cell of routing that is hours, so the flow rows could never be met in CI.
     - blocking
     - One wire tile, ``rx_wire``, hardened once and placed sixteen times, and a common part with the sequencer and the registers. Budgets of 3,000 cells for each after the flow's synthesis.
     - ``flow/synth_cells.sh``: 3,333 cells for the tile after three recorded attempts, 3,485 once its word domain met its period, over its budget and open as ``rx-wire-cells`` in ``signoff/pending``, and 1,996 for the common part (``rtl/README.md``). The flow bench's rows, once built.
   * - F2
     - A tile budget of 1,500 cells could not hold what stays per wire (8:16 stage, FIFO, interleaved checker and counter about 730 cells, a slicer's trainer about 980, the word aligner 677).
     - serious
     - Tile budget 3,000 cells, with the aligner kept in the tile.
     - ``flow/synth_cells.sh``, the tile's cells and registers (3,333 and 391, ``rtl/README.md``).
   * - F3
     - With CORNERS set, the flow's BLOCKS mechanism writes only the block's slow and fast Liberty while the parent reads the typical one, and ASAP7 defines no slow or fast library lists.
     - serious
     - The tile runs with CORNERS = slow fast typ and our own library lists, and the flow bench fails unless the RX die's slow scene read the tile's slow Liberty.
     - ``flow/run.sh`` stops unless the RX die's slow and fast scenes read the tile's own slow and fast Liberty. It also found that the flow's fast view of the tile carried the slow scene's delays, so the fast view is written again alone (``doc/flow.rst``). In CI as the ``flow`` bench.
   * - F4
     - With PRBS7-only checkers in the tile, a restart while PRBS31 is selected would make every slicer see errors at every code, and all 16 wires would end in NO_WINDOW.
     - serious
     - Every slicer's checker follows the PRBS select.
     - Logic bench case ``prbs31-restart``: PRBS31 selected on both dies after training, the restart procedure trains to done with no error on the interleaved stream (model). With the checkers tied to PRBS7 in a local build the case ended in NO_WINDOW.
   * - F5
     - The CPU budget did not add up once the flow and a layout fault on the whole flow bench were counted, beyond what a 2-core machine runs in CI's 120 minutes.
     - serious
     - Flow budget of 90 CPU-minutes, the layout fault on the shortest flow run, CI at 360 CPU-minutes with the flow and then 240.
     - CI's wall time and CPU-minutes in the README at every change. The layout fault reruns only the tile's synthesis and floorplan (``flow_tile``, about 2 CPU-minutes). The flow bench took about 162 CPU-minutes in its runs of that time, and 80.2 in the CI run of commit 9fd650a, where CI took 250 CPU-minutes in all, still above the 240 allowed.
   * - F6
     - With the doubled-wire lane out of CI, ``make wires`` ran only tt and ff, so the doubled-wire eye at the slow corner, where the eye rows bind, ran nowhere.
     - serious
     - ``make wires`` runs the lane at ss as well.
     - ``bench/wire_loads.sh`` and its figures in ``doc/wire_loads.rst``.
   * - F7
     - The TX's generated word clock reaches its registers 440 to 770 ps after clock_1p5 once the tree is built, so the one-cycle word to clock_1p5 transfer failed setup by 185 ps at the slow corner.
     - serious
     - Words and the swing code cross into clock_1p5 on the edge that starts the next word, a two-cycle path.
     - ``rtl/tx_gearbox.sv`` and the logic bench (model). The TX die routed with +76.3 ps of setup slack at slow with the two-cycle path in its SDC, in the ``flow`` bench of the CI run of commit 9fd650a (``doc/flow.rst``).
   * - F8
     - A coarse delay-code step with the clock running swallowed a slicer clock pulse at ss in the characterisation's code sweep.
     - serious
     - Codes must reach the interpolator without a lost or extra edge at every corner.
     - Open: ``interpolator-glitch`` in ``signoff/pending``. A code-step bench at every corner is to cover it.
   * - F9
     - At ss with R and C at -15 % the far-end swing is 187.6 mVpp against 200 into a fixed 50 Ω far end, because the charge pump's swing follows the back termination.
     - serious
     - More charge at full code, with the lane's own swing code set so the typical energy does not rise.
     - Open: ``crossed-swing-ss-passive-low`` in ``signoff/pending``. A project row for the swing at that crossing is to cover it.
   * - F10
     - The slicer's trim DAC is a ladder of ideal resistors from 0.39 to 102 MΩ (L4 above), which no kit draws in a slicer's area.
     - serious
     - A trim that can be drawn, with no resistor above 200 kΩ in ``analog/``, the R-2R trim of L4.
     - The slicer bench at every corner on commit 1787ce8, as in L4. The model bench at tt, ss and ff on the same commit trains in 39.46 to 39.60 µs on the new trim table. In the CI run of commit c053a11, on the same trim, the slicer bench gave the same figures at every corner.
   * - F11
     - A trial of BLOCKS here, sixteen tiles under a 20,000-cell top on a 240 µm die, took 180 CPU-minutes for the parent and 17.8 GB in detailed routing.
     - serious
     - The parent's own logic within 3,000 cells on a compact die, with tile inputs and outputs registered at the boundary. Flow budget 90 CPU-minutes and 10 GB.
     - The RX die's own logic is 1,996 cells on a 221 by 111 µm die and peaked at 3.7 GB, and took 105 CPU-minutes in run flow-rx/die4, 97 of them in detailed routing around the tiles' edge pins. In the CI run of commit 9fd650a it took 46.7 CPU-minutes and peaked at 3.9 GB, and the whole flow bench 80.2 CPU-minutes and 7.2 GB (``doc/flow.rst``).

Review of the wire tile's training and the flow bench
-----------------------------------------------------

The landed slice of commit 6460a5e was measured first (its CI run and one whole run of the flow bench), and the wire tile and the sequencer were then read and run in the training testbench with monitors and injected errors. Three faults of the logic's training and the transmitter's supply claim were found, and the flow bench's cost was read again. IDs T1 to T4 stand for that review's R1 to R4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Every sweep point needed 40 to 60 % ones in one slicer's 512 decisions, but 512 bits of one slicer's PRBS31 hold 84 to 325 ones, and about one window in 880 holds fewer than 205. An error-free point inside an eye then failed and split the run, so the step centred on the longer half. In the training testbench's ``prbs31`` case four trims ended 5 to 10 codes from the middle of their eye. On verify's 8,192 decisions the same limits would have failed a good PRBS31 link about once in a million points.
     - serious
     - Density limits of 1/8 and 7/8 ones at both point lengths. They reject a stuck or dead stream, and any other wrong stream makes checker errors.
     - Logic bench case ``prbs31-centres`` (model), which holds every trained delay and trim of a PRBS31 training within 2 codes of the middle of its eye. With the old limits it failed at seed 1 with ten codes 2.5 to 12.5 codes off (local build). The training testbench's ``prbs31`` case, now run inside the logic bench.
   * - T2
     - Verify counted its first point at the trained codes but only cleared its error flag there, so the trained codes themselves were never judged. Seven flipped decisions on one slicer during that point still ended done.
     - serious
     - The start of verify sets the flag from its own point's counts, as every later point does.
     - Training testbench case ``verify_first``, run inside the logic bench. It flips 7 even decisions of wire 4 in the first point alone and expects VERIFY. On the old RTL training ended done (local build).
   * - T3
     - The flow bench stayed out of CI on about 158 CPU-minutes measured on slower or busier days. On commit 6460a5e it took 77.1 CPU-minutes and 6.8 GB with a CI run sharing the machine and met every flow row.
     - moderate
     - The flow bench runs in CI, and every cost names its run.
     - The ``flow`` bench in CI, with its three rows of the specification (``doc/flow.rst``). In the CI run of commit 9fd650a it took 80.2 CPU-minutes and 7.2 GB and met every flow row.
   * - T4
     - The README said that the charge-pump driver's supply current does not depend on the data. The supply charge of each 6 GHz period, fitted on that period's two bits, falls for each one it holds: by 149.1 and 156.5 fC of 1,766.5 fC at tt in the lane run on commit b81f249, -8.65 % a one, so sixteen wires sending ones draw about 29 mA less than sixteen sending zeros. The review's first guess at the cause, the top plate's parasitic capacitance, explains only 5 to 15 % of it.
     - moderate
     - The claim is stated as measured in the README and the datasheet. The cause was found with the data driver on a supply of its own: a zero pulls each flying capacitor's bottom plate below ground, to -267 mV at its lowest, where its two off switches conduct and draw 9.8 fC a bit a segment from ground, against 0.5 fC after a one, and precharge refills that charge from the supply. Raising those switches' thresholds by 0.1 V cut the leak to 1.1 fC, and about 70 % of the data-dependent charge at equal swing is that leak (design notes, Transmitter). Those switches are now RVT (T6), and the lane at tt gives -7.17 % a one. The rest of the mend is later work.
     - Lane row ``tx_charge_per_one_pct`` at tt, ss and ff, reported with no limit (schematic). The study deck ``bench/tx_charge.sp`` (``make txcharge``, tt, outside CI) for the driver alone and one segment's charge. The unit test of the charge fit (``tests/measure/test_charge.cpp``).
   * - T5
     - ``swing`` wired bit for bit to the enables gives only the group of four at reset. The CTLE load was called the slicers.
     - minor
     - Documents say ``swing`` is decoded, and the load is 3 fF.
     - ``rtl/README.md``, datasheet.
   * - T6
     - Into a fixed 50 Ω the far-end swing at ss was 190.6 mVpp against 200.
     - moderate
     - RVT bottom-plate off switches and a driver 1.12 times larger give 205.8 mVpp.
     - Row ``far_end_swing_mvpp`` at ss (schematic) and the planted capacitor fault.
