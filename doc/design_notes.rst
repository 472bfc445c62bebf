Design notes
============

Each design failure met while building the slice, with its cause and the fix. The newest notes of a block come last under its heading.

Receive front end
-----------------

PMOS instances named with P
   ngspice reported "Unable to find definition of model" for a PMOS instance named ``P…``. The ASAP7 models are OSDI BSIM-CMG, which ngspice binds only through instances named ``N…``, so every PMOS instance is named with N too.

Termination headroom too low
   The first termination leg had 30 fins at 19 µA a fin and gave I0/gm of 158 to 176 mV, below the 170 mV that review finding R3 asks for at the fast corner. The device sits on its gm plateau, where only current density raises I0/gm, so the leg went to 20 fins at 25 µA a fin (212 to 247 mV). The termination common mode now sits lower, 0.465 V at ss.

Slow bias settling
   200 fF on the bias mirror gate left ``bias_cg`` 11 mV short 8 ns after the supply ramp. We cut it to 50 fF, and the bias now settles within 6 ns at every corner.

Boost code map
   Parallel switched conductances in the degeneration gave a hyperbolic code map, so the default code 9 sat far below 5 dB. Series segments of 70, 140, 280 and 560 Ω, each shorted by a switch, give a log-like map. The four closed shorts then add in series at code 0, so each switch has 200 fins and about 150 Ω remains, which sets the least boost.

Too little boost at the highest code
   The first cut reached 5.6 dB at 6 GHz at ss against the 6 dB row. Doubling the input pair to 96 fins a side and enlarging the segments brought it to 7.8 dB.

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

Slicers, latches and demultiplexers
-----------------------------------

Slicer memory from a NAND latch
   A NAND SR latch read straight off the StrongARM's regenerating nodes gave 10 to 20 mV of hysteresis, because a NAND gate's input capacitance depends on the latch state and so loaded the two nodes unequally after each decision. The nodes now drive equal inverter buffers whose outputs precharge low, into a NOR SR latch.

Trim range following the input common mode
   With the trim gates at a fixed 0.5 V, full scale was 56 mV at 0.55 V input common mode and 125 mV at 0.45 V (tt), since the trim pair's share of the tail current follows its gate-to-input difference. The trim levels are now tied to the input common mode through 100 kΩ, the trim pair has 12 fins and the DAC uses binary-weighted resistors of 3.2 to 102 MΩ. The step still moves from 1.2 to 2.2 mV over 0.45 to 0.55 V.

Compressive one-sided trim
   Moving only one trim gate gave steps of 1.27 mV in the lower half of the codes and 0.61 mV in the upper half. Both gates now move symmetrically, so the curvature cancels.

First decision after the operating point
   The first decision after the operating point differed from the steady state by about 2 mV at the pad, because the tail and drain nodes start from their DC levels and not from a decision. The mismatch bench now starts its clock high, so the first counted decision follows a full precharge.

Time step and threshold
   A 3 ps time step moved the full-scale trim threshold by 18 %. Every slicer transient now uses a 1 ps step.

Hold race in the odd demultiplexer
   The odd slicer decides on the same edge on which the odd demultiplexer retimes its input. Four inverters of delay on ``d`` inside ``rx_demux`` give the hold margin, and the demultiplexer now works at ss and ff with the real dividers.
