Channel models
==============

The benches reach the receiver through three channel models of single-ended build-up stripline on the organic package. The short channel is 10 mm of line and the long one 40 mm. The long line also comes as a coupled pair whose aggressor is driven from the bench at the transmit end. Every figure on this page is from the model, in a 50 Ω system without pads. The 150 fF pads are the cell ``pad_esd``, which the benches add at both ends.

The generator ``scrim_channel`` (sources in ``channel/``) fits each model, writes its netlist and computes its response from the same element values that it writes. The netlists are committed in ``channel/netlists/`` and carry a first line that names the command which made them.

Line
----

The line is described per unit length. The series impedance is R0 + (1 + j)·Rs·√f + jωL_ext, where the skin term carries the internal inductance. The shunt admittance is jωC·(1 − j·tan δ). L and C are the line's values at 6 GHz, internal inductance included, and give 50 Ω and the delay of a dielectric constant of 3.3. R0 is set by the long channel's DC resistance of 3.2 Ω, which keeps the far-end swing of long runs near the 225 mVpp of the voltage budget. Rs is solved so that 40 mm of the distributed line loses 8.0 dB at 6 GHz. The pair's coupling is solved so that its far-end crosstalk is −28 dB at 6 GHz, with the capacitive coupling coefficient held at half the inductive one.

========  =======================  =============================
Quantity  Value                    Source
========  =======================  =============================
R0        0.080 Ω/mm               set from the DC budget
Rs        0.8425 Ω/mm/√GHz         fitted, long loss 8 dB
L         0.303 nH/mm              50 Ω, dielectric constant 3.3
C         0.1212 pF/mm             50 Ω, dielectric constant 3.3
tan δ     0.015                    chosen
Lm (k_L)  0.01287 nH/mm (0.0425)   fitted, crosstalk −28 dB
Cm (k_C)  0.002574 pF/mm (0.0212)  half of k_L
Delay     6.06 ps/mm               from L and C
========  =======================  =============================

The values are a model of the line, not of a particular stack-up. With loss this high the skin term stands in for all conductor loss, roughness included.

Ladder
------

ngspice cannot carry the distributed line itself. LTRA stalls, and TXL and CPL give no valid AC analysis. Each model is therefore a ladder of lossless ``T`` lines, which carry the delay, and a few lumped loss sections between them. A loss section holds R0 of its length in series, four parallel R-L skin branches in series, and four series R-C branches to ground. The R-C branches do the work of the dielectric and, at high frequency, take half of the skin loss as its dual (Z/Z0²), because a lump of pure series loss reflects R/2Z0 at every section and those reflections add up where the sections are half a wavelength apart. The ``T`` lines carry what remains of L and C, so each section keeps the line's delay.

The branch values are fitted, not scaled. Starting from per-unit-length fits of the skin and dielectric terms, a Levenberg-Marquardt fit moves each branch's value and corner to match the ladder's S21 to that of the distributed line from 10 MHz to 20 GHz. The delay is taken out of the phase, and the input reflection is weighted in at 0.3 so that the ladder keeps the line's impedance. Corners stay between 5 MHz and 100 GHz.

The pair adds coupling points between the ``T`` segments, four for each loss section. Each point is a lumped inductor in each conductor with K of 0.8 between them, and a pi of capacitance to ground and between the conductors, so that the point holds the mutual inductance and capacitance of its length. Far-end crosstalk does not depend on where along the line it is picked up, so a few points give it. Near-end crosstalk does depend on it, and each point reflects a little of it.

Every ``T`` line carries ``rel=10``. Without it, the breakpoints that each line sets at its delay multiplied through the cascade and a 1 ns run of the pair took 37 s with 129 000 time points.

Netlists
--------

The ground reference is the global node 0 inside each subcircuit. The netlists hold only R, L, C, K and ``T`` elements, with fixed values and no rscale or cscale.

====================  ===================================================  =====  ========  ==========================================
Subcircuit            Ports                                                Nodes  Elements  Construction
====================  ===================================================  =====  ========  ==========================================
channel_short         near far                                             22     37        10 mm, 2 loss sections
channel_long          near far                                             32     55        40 mm, 3 loss sections
channel_long_coupled  victim_near victim_far aggressor_near aggressor_far  106    236       40 mm, 3 loss sections, 12 coupling points
====================  ===================================================  =====  ========  ==========================================

The node count includes the ports. ``channel_long`` serves the forwarded clock wire, and ``channel_long_coupled`` the data wire with its aggressor.

Results
-------

All figures are from the model. The first two tables are printed by ``scrim_channel --netlists channel/netlists``. The worst error is the largest difference in S21 magnitude between the ladder and the distributed line from 10 MHz to 20 GHz, and the phase error is the largest difference in phase once a best-fitting delay (2.3 ps or less) is taken out.

====================  ============  =============  ===========  ===========  =========
Channel               S21 at 6 GHz  Line at 6 GHz  Worst error  Phase error  DC
====================  ============  =============  ===========  ===========  =========
channel_short         −1.992 dB     −1.985 dB      0.032 dB     0.88°        −0.069 dB
channel_long          −8.025 dB     −8.000 dB      0.169 dB     2.32°        −0.274 dB
channel_long_coupled  −8.069 dB     −8.043 dB      0.170 dB     1.91°        −0.274 dB
====================  ============  =============  ===========  ===========  =========

=======  ==========  =========  ================  ======================  =======================
f (GHz)  Short (dB)  Long (dB)  Pair victim (dB)  Far-end crosstalk (dB)  Near-end crosstalk (dB)
=======  ==========  =========  ================  ======================  =======================
0.1      −0.294      −1.116     −1.116            −60.6                   −47.8
1        −0.821      −3.040     −3.044            −40.0                   −34.5
3        −1.344      −5.380     −5.398            −31.3                   −34.7
6        −1.992      −8.025     −8.069            −28.0                   −29.4
9        −2.493      −10.064    −10.162           −27.0                   −30.2
12       −2.934      −11.750    −11.986           −25.9                   −28.6
16       −3.487      −13.924    −14.202           −26.8                   −32.4
20       −3.967      −15.926    −16.443           −26.0                   −19.0
=======  ==========  =========  ================  ======================  =======================

The distributed pair has −28.35 dB of far-end crosstalk at 6 GHz and −36.7 dB of near-end crosstalk. The lumped coupling points overstate near-end crosstalk, by 7 dB at 6 GHz and up to −19 dB at 20 GHz, where the twelve points come near their half-wavelength spacing. Near-end crosstalk ends in the victim's back-terminated driver, so we accept this. The plot ``doc/plots/channel_loss.png`` shows insertion loss and far-end crosstalk of the ladders against the distributed line from 0 to 20 GHz.

.. image:: plots/channel_loss.png

Verification
------------

The ctest case ``channel`` (``tests/channel/test_channel.cpp``) holds the following.

- Loss at 6 GHz is 2 dB within 0.2 dB for the short channel and 8 dB within 0.3 dB for the long one, alone and as the pair's victim. Far-end crosstalk at 6 GHz is −28 dB within 1 dB.
- Each ladder stays within 0.25 dB of the distributed line to 20 GHz, and the pair's far-end crosstalk within 2.5 dB of the distributed pair from 3 to 20 GHz.
- The committed netlists equal what ``scrim_channel`` writes now.
- A nodal analysis of the committed netlists, written in the test apart from the generator, matches the generator's cascade within 1e-4 at six frequencies from 1 MHz to 19 GHz, for S21 and for both crosstalk terms.
- ngspice runs the committed netlists in batch with a 1 V pulse behind 50 Ω (83.33 ps at half height, 15 ps edges) and 50 Ω loads, at a 1 ps maximum step over 3 ns. Each far-end waveform is held against an inverse FFT (FFTW) of the generator's response times the same pulse, on a 0.5 ps grid over 8.2 ns. The peak must agree within 1 % and the RMS error over the 3 ns must stay under 0.5 % of the peak.

=======================================  ============  ==========  =================
Waveform (ctest channel)                 ngspice peak  FFT peak    RMS error of peak
=======================================  ============  ==========  =================
channel_short, far end                   0.44732 V     0.44802 V   0.02 %
channel_long, far end                    0.30248 V     0.30277 V   0.07 %
channel_long_coupled, victim far end     0.30028 V     0.30060 V   0.08 %
channel_long_coupled, far-end crosstalk  −0.01913 V    −0.01911 V  0.05 %
=======================================  ============  ==========  =================

The nodal test catches a single changed element, and the pulse test catches a reversed K, whose crosstalk pulse then has the wrong sign.

Simulation cost
---------------

One ngspice run (ngspice-45, one thread) of ``channel_long_coupled`` driven on both conductors with 50 Ω sources and loads took 3.3 s for 25 ns at a 1 ps maximum step, and 3.9 s with ``channel_long`` added. The run was made once by hand and is not part of the tests.

Regenerating
------------

From the repository root, after the C++ build:

.. code-block:: sh

   build/cmake/channel/scrim_channel --netlists channel/netlists --plot-data build/channel/channel_loss.dat
   gnuplot channel/plot_channel.gp

The first command writes the three netlists and the plot data and prints the tables above. The second writes ``doc/plots/channel_loss.png``. ``build/channel`` must exist before the first command.
