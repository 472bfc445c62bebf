Doubled wire loads
==================

Nothing analog is drawn on ASAP7, so the slice's wires are stated loads in the netlists. To see how much the margins depend on those guesses, we double the two loads that sit on the most sensitive nets, the CTLE outputs and the delay-line taps, and run the margins again. The corner parameter ``wire_x`` multiplies exactly these loads. It is 1 at the locked corners and 2 in this study.

Nets
----

=================================================  ================  ==============  =========================================================
Net                                                Load              Length          Where
=================================================  ================  ==============  =========================================================
CTLE outputs ``out_p``, ``out_n``                  4 fF × wire_x     20 µm a side    ``analog/rx_ctle.sp`` (``cwire_p``, ``cwire_n``)
Delay-line taps ``tap0`` to ``tap8``               2 fF × wire_x     10 µm a tap     ``analog/rx_delay_coarse.sp`` (``ct0`` to ``ct8``)
CTLE outputs where a bench stands in for the CTLE  4 fF × wire_x     20 µm a side    ``bench/demux.sp``, the slicer circuit of the characterisation (``bench/characterise/slicer_circuit.inc``)
=================================================  ================  ==============  =========================================================

The two benches in the last row replace the CTLE by its 680 Ω loads from an ideal source, so they carry the CTLE's output wires themselves. No other net uses ``wire_x``. The other stated loads stay as they are (the RX clock trunk 64 fF, the word clock 20 fF, the TX clock 16 fF a side, each wire's clock share 8 fF, and 0.15 fF on every node).

Runs
----

Every figure below is from the schematic or from the model, as marked. The figures at ``wire_x = 1`` and the transistor figures at ss with ``wire_x = 2`` (lane, slicer and delay line) are from the CI run of commit e123b19, where the stretch rows print them. The model at ``wire_x = 2`` is ``signoff sim signoff/scrim.toml model --corner C --at wire_x=2``, run here at each corner on the circuits of that commit, and CI now prints it as four stretch rows. The lane and the slicer at tt and ff with ``wire_x = 2`` are not in CI. ``make wires`` (``bench/wire_loads.sh``) runs them, each in its own copy of the tree, and the figures below come from one such run on the same circuits. It took 2232 and 2646 CPU-seconds for the lane at tt and ff, and 447 and 474 for the slicer, with its four jobs running at once beside the model runs.

The transistor eye at ss with ``wire_x = 2`` was a stretch row of CI until the lock moved it out, and ``make wires`` now runs the lane at ss as well as tt and ff. Its first run at ss (``WIRES_RUNS=lane.ss make wires`` on commit df9fde9 with uncommitted edits to the logic bench and the model notes only, after the logic was rebuilt as a wire tile) did not finish. The model trained wire 0 there to delays 45 and 43 and trims 0 and -1 (44 and 44 before), and the lane's transient operating point failed after gmin and source stepping, although the two partial operating points it starts from had converged. A rerun of that deck's operating point with the odd trim at +1 also failed dynamic gmin stepping and was stopped during true gmin stepping, so whether the trim's sign matters is not known. The cause is not found yet, the run stands open in ``signoff/pending`` (``wires-lane-ss``), and the ss ×2 transistor figures below stay those of the CI run that last printed them.

The lane at ``wire_x = 2`` runs on the codes that the logic trained on the model at ``wire_x = 2``, with the model's worst aggressor phase there. The characterisation behind the model is taken again at ``wire_x = 2``, so the model's delay per code, insertion delay and front-end response all carry the doubled loads.

Margins
-------

=========================================  ======  ======  ======  ======  ======  ======  ===================  =================
Margin                                     tt ×1   tt ×2   ss ×1   ss ×2   ff ×1   ff ×2   Source               Limit
=========================================  ======  ======  ======  ======  ======  ======  ===================  =================
Eye height at the slicer input, long (mV)  256.6   257.5   175.5   175.9   295.2   296.4   schematic            40 or more
Eye width at the slicer input, long (UI)   0.957   0.952   0.925   0.923   0.962   0.961   schematic            0.40 or more
Lane errors, long, of 288 bits             0       0       0       0       0       0       schematic            0
Model against transistors, height (%)      5.74    4.70    8.06    7.62    0.55    0.38    model and schematic  within 20
Model against transistors, width (%)       0.42    0.23    1.24    1.07    0.45    0.57    model and schematic  within 20
Trained delay codes, long, wire 0          55, 49  94, 91  66, 58  44, 44  95, 93  78, 74  model
Opening at 1e-12, long (UI)                0.791   0.786   0.768   0.767   0.786   0.781   model                0.25 or more
Opening at 1e-12, short (UI)               0.820   0.817   0.789   0.786   0.835   0.833   model                0.25 or more
Offset after trim, worst of 20 (mV)        1.31    1.31    1.41    1.67    0.76    1.20    schematic            12 or less
Delay range (UI)                           1.75    2.35    2.38    3.31    1.38    1.80    schematic            1.0 or more
Largest delay step (ps)                    1.67    2.31    2.47    3.38    1.20    1.63    schematic            4.0 or less
Reset to trained codes, long (µs)          39.55   39.53   39.47   39.47   39.61   39.47   model                100 or less
Reset to trained codes, short (µs)         39.54   39.52   39.46   39.47   39.61   39.48   model                100 or less
=========================================  ======  ======  ======  ======  ======  ======  ===================  =================

The openings are estimates from the model's statistical eye with 1 mV rms of noise at the slicer input and 1 ps rms of jitter at each sampling instant, the smallest of the 32 slicers. No error rate is claimed from the 288 bits of the lane.

.. image:: plots/wire_loads.png

The plot is drawn by ``gnuplot doc/plots/wire_loads.gp`` (``make wire-plot``) from ``doc/plots/wire_loads.txt``, which holds the figures of this table.

Where the margins go
--------------------

The delay line moves the most. Each tap drives the next stage of the line, a select device in both interpolators and its wire, and doubling the wire adds 2 fF to every tap. The steps grow by about 37 %, which fits a tap that carried about 5.5 fF in all (drains, gates and wire) before the extra 2 fF. The range grows by 30 to 39 % (1.38 to 1.80 UI at ff), which is welcome, and the largest step grows by the same share, from 2.47 to 3.38 ps at ss. That step is the margin that comes nearest its limit, with 0.62 ps left of the 4.0 ps. The insertion delay at code 0 grows by 5.2, 8.2 and 3.8 ps at tt, ss and ff, and training takes it up in the codes (at ss the long channel's wire 0 trains to 44 and 44 instead of 66 and 58).

The CTLE outputs lose little. The CTLE's 680 Ω loads see about 15 fF at ``wire_x = 1`` (4 fF of wire, about 5 fF of drains and two slicer inputs of about 3 fF), so the output pole sits near 15.6 GHz, and the extra 4 fF moves it to about 12.3 GHz. The front end's gain at 6 GHz at boost 9 falls by 0.26, 0.32 and 0.20 dB at tt, ss and ff (model characterisation), and the openings narrow by at most 0.005 UI. At ss the transistor eye is 0.4 mV taller and 0.002 UI narrower, on other codes and at another aggressor phase.

The offset after trim is set by the trim step (1.1 to 1.7 mV at the pad), not by the wires. Its change at ss and ff, 0.26 and 0.44 mV, is a different residue of the same successive approximation. Training time moves by at most 0.14 µs, because the dwell of every training step is a fixed count of words and only the number of codes walked changes.

The lane also reports where each trained clock sits against the transistor eye, taken from the instant of greatest height. At ff with ``wire_x = 2`` the clocks sat 19.8 and 19.9 ps after that instant, against 2.4 and 5.9 ps at ``wire_x = 1``. This is not a training error. The ff eye has a flat top, whose height stays within 10 mV of its greatest from that instant to 0.37 UI after it, so the instant of greatest height lies near the plateau's early end. The eye's width runs from -0.287 to +0.674 UI about it, and its midpoint is 16.1 ps after it, so the clocks sit 3.7 and 3.8 ps late of the midpoint. At tt with ``wire_x = 2`` the midpoint is 1.6 ps after the instant of greatest height and the clocks 0.2 and 4.1 ps late of it.

Every stretch row at ``wire_x = 2`` is met with margin, so no design change was made for this study.

