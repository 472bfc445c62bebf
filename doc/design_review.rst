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
     - ``tx`` bench, ``tx_offset_pct`` (schematic, every corner). Lane errors at every corner. The threshold step comes with the logic.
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
     - The lane at every corner (schematic). The FIFO sweep comes with the logic bench.
   * - R7
     - Budgeting timing from the 0.40 UI eye row leaves 0.23 UI at 1e-12 with 1 ps rms jitter, against the 0.25 UI row.
     - blocking for ``open_ui_long`` at ss
     - Timing budgeted from the BER row, with a 0.50 UI target at the slicer input at ss.
     - Lane eye width at ss (schematic). ``open_ui_long`` comes with the model.
   * - R8
     - A 12-code error-free run of 1024 bits passed training, and an all-zero stream passes a self-synchronising checker.
     - serious
     - Ones-density check (DEAD_STREAM), a ``min_window`` register and a verify step at shifted codes (VERIFY).
     - Comes with the logic bench (dead wire, 80 mm channel) and the model's ``unreachable_fail_reported``.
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

A second reading of the plan worked five more cases by hand. Each held for the plan as written. The logic and the model are not built yet, so their rules are recorded here and each case stands in ``signoff/pending`` until its part exists.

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
     - Logic bench case with two eyes in the sweep (comes with the logic).
   * - C2
     - The training loops count time-outs in the word domain, which is divided from the forwarded clock. A dead or unreachable clock wire stops the time-outs, so status stays at zero with neither done nor fail.
     - blocking
     - A watchdog on a clock local to the RX die sets fail with cause NO_CLOCK. The model passes its clock through the channel and gains a dead-clock case.
     - Logic bench and model dead-clock case (comes with the logic and the model).
   * - C3
     - Nothing switches the link from PRBS to user words, and each wire's word boundary comes from its own divider reset, so a user word can arrive rotated by any of 16 positions.
     - serious
     - A payload select and an alignment word sent after Verify. Each RX wire slips bits and words until it matches.
     - Logic bench case sending fixed user words on all wires (comes with the logic).
   * - C4
     - A restart on the RX die alone runs the offset step on live PRBS. While a trial trim lies inside the eye, the majority vote follows the data, and the trim can end about 48 mV off.
     - serious
     - The RX confirms a quiet line before the offset step and PRBS activity before the phase step, each with a time-out, and the way the TX is held quiet for a restart is defined.
     - Logic bench with separate register blocks for the two dies (comes with the logic).
   * - C5
     - The aggressor's PRBS31 from an all-ones seed makes only six transitions in its first 116 bits, and launched in step with the data its far-end pulses fall near the victim's crossings, so the lane could see almost no crosstalk.
     - serious
     - The lane's aggressor starts from a stated seed past its sparse start and is timed half a UI from the data. The worst aggressor phase is to be found on the model.
     - The ``lane`` bench stimulus (schematic). The phase search comes with the model.
