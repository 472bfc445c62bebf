Scrim data slice datasheet
==========================

Scrim is one wire of a 16-wire, 12 Gb/s single-ended die-to-die bus on ASAP7 at 0.7 V ±5 % and 0 to 105 °C. It is a pre-layout design. Every figure below is from the schematic, simulated in ngspice with the kit's BSIM-CMG models and ideal resistors and capacitors at the corner's spread, in the CI run of commit ca9fc9b (``signoff run signoff/scrim.toml`` in a fresh clone). The corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, R and C +15 %) and ff (0.735 V, 0 °C, R and C -15 %). No figure here comes from the model or from an extracted layout, since neither exists yet.

The whole lane on transistors has not completed a run, so there are no figures yet for errors, eye, energy per bit or margins per channel and corner. They stand in ``signoff/pending``.

Transmitter
-----------

The transmitter has eight charge-pump segments. Each segment has two flying capacitors of about 200 fF of SLVT gate and drives a 50 Ω back-terminated pad. The figures are from the ``tx`` bench, PRBS7 at 12 Gb/s through ``tx_slice`` into the long channel and 50 Ω, with all eight segments on and 64 bits checked at the near end with no error.

==========================================  ======  ======  ======  ====================
Figure                                      tt      ss      ff      Specification
==========================================  ======  ======  ======  ====================
Far-end swing, long runs (mVpp)             243.4   206.6   258.9   200 or more at ss
Near-end swing, long runs (mVpp)            344.4   276.6   399.2
Transmitter offset (% of swing)             +0.32   -0.45   +1.77   within ±3 (project)
Data transmitter energy (pJ/bit)            0.610   0.445   0.834
Clock driver and TX clocks (pJ per bit)     0.562   0.399   0.783
==========================================  ======  ======  ======  ====================

The data transmitter's energy covers the data driver, the serializer, the clock buffer and both dividers. At tt it is above the 0.54 pJ/bit that the architecture budgets for these parts. The clock driver's figure is for the whole clock driver at 12 Gb/s, of which a data wire carries one sixteenth.

Receive front end
-----------------

The common-gate termination has 20 SLVT fins at about 0.5 mA with a replica leg of half size. The CTLE is a source-degenerated pair with four series degeneration segments and 16 codes. The figures are from the ``ctle`` bench (AC, termination and CTLE fed through 50 Ω and the pad, outputs loaded by the slicers) and the ``frontend`` bench (transients of ±112 mV runs at the pad). Boost is the gain at 6 GHz less the gain at 10 MHz.

==========================================  ======  ======  ======  ====================
Figure                                      tt      ss      ff      Specification
==========================================  ======  ======  ======  ====================
Boost at code 0 (dB)                                0.30            1.0 or less at ss
Boost at code 15 (dB)                               7.76            6.0 or more at ss
Boost at code 9, the default (dB)                   5.52
CTLE DC gain at code 9 (dB)                         0.81
Compression on ±112 mV runs (%)             4.4     3.8     5.4     10 or less at ss (project)
Termination output common mode (V)          0.480   0.465   0.506   0.30 to 0.60 at ss (project)
CTLE output common mode (V)                 0.532   0.506   0.558   0.30 to 0.60 at ss (project)
Termination I0/gm (mV)                      227     247     212     170 or more (project)
Front-end offset at the pad (mV)            +0.23   -0.57   +1.27   within ±5 (project)
Termination and 1/16 of the bias (pJ/bit)   0.043   0.032   0.055
CTLE (pJ/bit)                               0.029   0.023   0.037
==========================================  ======  ======  ======  ====================

The ``ctle`` bench runs at ss alone, the corner that its rows bind.

Slicers
-------

Each slicer is a StrongARM with a 16-fin SLVT input pair and a 7-bit sign-magnitude trim. The ``slicer`` bench draws 20 fixed seeds of threshold mismatch over the whole receive chain (termination, CTLE at code 9, slicer), with sigma = 1.0 mV·µm / sqrt(L · W_eff · fins), finds each sample's offset at the pad, trims it by a 7-bit successive approximation and measures what remains.

==========================================  ======  ======  ======  ====================
Figure                                      tt      ss      ff      Specification
==========================================  ======  ======  ======  ====================
Offset before trim, worst of 20 (mV)        41.9    58.9    34.2    reported
Offset after trim, worst of 20 (mV)         1.07    1.41    0.97    12 or less
Trim step at the pad (mV)                   1.20    1.65    1.05
Samples                                     20      20      20      20 or more
==========================================  ======  ======  ======  ====================

With doubled wire loads at ss the offset after trim is 1.67 mV and before trim 58.1 mV.

Clock path
----------

The forwarded clock is AC-coupled into the restore stage, then delayed per slicer by a coarse line of nine taps and an interpolator with 16 fine steps. The ``delay`` bench measures the delay of one interpolator's clock over all 128 codes, with the other interpolator loading the taps. The ``restore`` bench gives the restored clock's duty error with and without 25 mV of DC offset at its input.

==========================================  ======  ======  ======  ====================
Figure                                      tt      ss      ff      Specification
==========================================  ======  ======  ======  ====================
Delay range (UI of 83.3 ps)                 1.53    2.09    1.21    1.0 or more
Largest step (ps)                           1.31    2.03    1.00    4.0 or less
Smallest step (ps)                          0.54    0.54    0.52    0 or more (monotonic)
Insertion delay at code 0 (ps)              109.0   142.2   89.0
Duty error, 25 mV input offset (ps)         0.19    0.13    0.16    1.7 or less (project)
Delay line and interpolators (pJ/bit)       0.019   0.018   0.022
==========================================  ======  ======  ======  ====================

With doubled wire loads on the taps, the range is 2.11, 2.96 and 1.62 UI and the largest step 1.95, 2.92 and 1.41 ps at tt, ss and ff.

Channels
--------

The channels are the project's own RLGC models (see ``doc/channel.rst``). At 6 GHz the short channel loses 1.99 dB and the long one 8.03 dB, and the long pair's far-end crosstalk is -28.0 dB (model).
