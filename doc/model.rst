Link model
==========

The link model runs sixteen data wires and the forwarded clock bit by bit around the two dies' logic, which is Verilated from ``rtl/`` as part of the C++ build. Every analog figure in it comes from the block benches at the corner being judged, through the parameter file that ``bench/characterise.sh`` writes. The model trains both dies from reset on the long and short channels and on channels of 80 and 120 mm, estimates the opening of every slicer at a BER of 1e-12, and compares wire 0's slicer-input eye with the transistor lane's. Its sources are in ``model/`` and the command is ``scrim_model``.

The slicer input
----------------

Wire w decides bit k of the stream from

.. code-block:: text

   v_w(t) = sum_k p(b_k, t - kT) + sum_k x(a_k, t - kT - phase) + n(t)
   t      = t_0 + t_clock + d(code_w) + skew_w + j

where p is the slicer-input pulse of a one or a zero sent on its own, x is the aggressor's coupled pulse, n is Gaussian voltage noise and j Gaussian jitter of the sampling instant. T is one UI, and bit k leaves the transmitter at kT, counted from a rising edge of the bench's 6 GHz clock. A slicer decides 1 when ``v - offset - threshold(trim) > 0``, and within ``slicer_sensitivity`` of that point the decision is a coin toss.

How the parameters are used
---------------------------

===================================  ================================================================================
Record                               Use
===================================  ================================================================================
``tx_pulse``                         Delta, the shape of every packet, scaled to the levels below
``tx_level_zero``, ``tx_level_one``  the packet constant k and Delta's area
``frontend_response``                the front end at the boost code the receiver drives, multiplied onto the channel
``frontend_offset``                  added to the slicer input at that boost
``frontend_input``                   the far-end load of the data line
``clock_response``                   the clock lane up to the restore input
``clock_input``                      the far-end load of the clock line
``slicer_offset``                    every slicer's offset, and wire 0's whole offset
``slicer_trim``                      threshold at a trim code, less its value at code 0, linear between codes
``slicer_sensitivity``               the band around the threshold where a decision is random
``clock_insertion``                  restore input crossing to the even slicer clock at code 0
``delay_even``, ``delay_odd``        each slicer's edge at its delay code
``energy``                           read and checked, not used
``corner``, ``vdd``, ``ui``          named in the output, and the UI throughout
===================================  ================================================================================

The reader fails with the file and line on an unknown, repeated or unparsable record, a non-finite number or a code outside its table, and with the file and record on a missing record or code. It also checks that every frequency table has the same frequencies from 10 MHz to 100 GHz at 20 or more a decade, that ``tx_pulse`` spans 1.5 ns at 1 ps or finer and that ``delay_even`` is 0 at code 0. It takes the trim table as measured, even if it does not rise with the code, because a trim that does not work is a fault of the circuit that training must show, not of the file.

Transmitter packets
~~~~~~~~~~~~~~~~~~~

The charge-pump driver sends a packet for every bit, ones and zeros alike. We take a one's packet as (k + 1/2) Delta and a zero's as (k - 1/2) Delta, so their difference is Delta. A long run of ones then gives (k + 1/2) A / T and a long run of zeros (k - 1/2) A / T, where A is Delta's area. Both equal the characterised levels L1 and L0 when

.. code-block:: text

   k = (L1 + L0) / (2 (L1 - L0)),     A = (L1 - L0) T

so Delta is scaled to that area. The model stops if the scale is outside 0.8 to 1.25, which catches a swapped level or an inverted pulse (a negative Delta with negative L1 - L0 is consistent and gives inverted decisions). Each packet is scaled by swing/8 from the transmitter logic's ``swing`` output, so a quiet line sits at 0 V.

Channel
~~~~~~~

The channel is the channel generator's own RLGC ladder (``channel/channel.hpp``), evaluated in frequency at each point, as fitted and at every corner. Its resistors and capacitors carry no rscale or cscale. The ideal resistors and capacitors of the blocks spread by ±15 % with the corner, and the characterised blocks already carry that spread.

From the ladder's 50 Ω S21 and S11 we build the two-port (S22 = S11 and S12 = S21 for the symmetric ladder) in ABCD form. The transmitter is an EMF behind 50 Ω with a 150 fF pad, the nominal ``pad_esd``. It was characterised into 50 Ω, so with G = 1/50 and the pad admittance Yp, the far-end pad voltage over the characterised one is

.. code-block:: text

   Vf / Vc = (2G + Yp) / (G + Yp + Yin) / (A + B / Zf),    Yin = (C Zf + D) / (A Zf + B)

with Zf the far-end load, ``frontend_input`` for data and ``clock_input`` for the clock.

=========  =======================================  ==================================  =========
Channel    Data                                     Clock                               Aggressor
=========  =======================================  ==================================  =========
long       ``channel_long_coupled``, victim         ``channel_long``                    yes
short      ``channel_short``                        ``channel_short``                   no
long80     80 mm from the long channel's            the same ladder                     no
           construction, twice its sections
beyond     120 mm, three times its sections         the same ladder                     no
=========  =======================================  ==================================  =========

The forwarded clock runs on a single line of the data channel's length, since a bus routes it with its data.

The aggressor is a bench source of ±0.24 V EMF through 50 Ω with 15 ps edges (240 mVpp on the line), carrying PRBS31, with a 150 fF pad at its near end. The ladder's far-end term S_fe gives the victim's far end into 50 Ω. We move that to the real load through the victim's output impedance Zo, seen from its far end with the transmitter's 50 Ω and pad at the near end:

.. code-block:: text

   Vf / E = S_fe / (2 + jw 50 Cp) * (Zo + 50) / 50 * Zf / (Zo + Zf)

The aggressor's far end stays at the ladder's 50 Ω. Wire w's aggressor is PRBS31 from the lane's seed 0x2b5c93e1 after w * 2^20 bits.

Pulses
~~~~~~

Each pulse is the inverse FFT of Delta's spectrum times the channel and the front end, on a grid of T/128 over 384 UI (32 ns). The tables are interpolated in log magnitude and unwrapped phase on log frequency, run linearly to their real value at DC below 10 MHz, and are tapered to zero between 80 and 100 GHz. The step response at 90 % of the window must equal the DC product (Delta's area times the DC gain) within 0.5 %, and the part before the pulse must hold no wrapped tail. Otherwise the window doubles, up to three times, and then the model stops.

Clock and sampling
~~~~~~~~~~~~~~~~~~

The clock driver sends 1 on rising bench edges and 0 on falling ones, in the same packets. We sum that 6 GHz pattern as a Fourier series through the clock line and ``clock_response`` and take the rising zero crossing at the restore input. The even slicer of wire w samples at that crossing plus ``clock_insertion``, ``delay_even(code)``, the wire's skew and any delay offset, and the odd slicer at ``delay_odd(code)`` plus half a 6 GHz period instead. A wire can also carry an odd delay offset, added to its odd slicer alone, which stands for a skew between the wire's even and odd clocks. The wire clock rises at every fourth even sampling edge, and the receiver's word clock at every eighth crossing plus ``clock_insertion``, with no code in its path. A dead clock wire gives no edges at all.

The logic
~~~~~~~~~

Both dies start in reset, and every clock edge is one event in a single time-ordered queue, on which the Verilated models are evaluated. The transmitter runs on 1.5 GHz from time 0. The serializer takes ``tx_word`` and ``swing`` as they stand before a rising clock_1p5 edge and sends bit 0 of each wire six UI later, as in the transistor lane. At each rising wire clock the receiver gets the decisions of the last four periods, oldest first, paired as the transistor demultiplexers pair them: bit 2i is the even decision of period i and bit 2i+1 the odd decision made a UI before it, in period i - 1, and the wire takes the codes of the receiver's outputs for its next four periods. The receiver's outputs are sampled on each rising edge of its word clock and of ``clock_local`` (100 MHz), so the FIFO crossing from each wire clock to the word clock runs in the logic itself.

Each slicer keeps its pulse samples at its sampling phase, 64 UI exact and the tail in means over 8 UI, and recomputes them only when its code or the boost changes. Jitter moves the sampled value along the slope of the newest 24 UI.

Noise, skew and offsets
-----------------------

=============  =========================================  =========================================
Quantity       Distribution                               Draw
=============  =========================================  =========================================
Noise          1 mV rms, Gaussian                         each decision, seed 1000 s + 3
Jitter         1 ps rms, Gaussian                         each sampling instant, the same generator
Skew           5 ps rms, Gaussian                         each wire but wire 0, seed 1000 s + 1
Slicer offset  14 mV rms, Gaussian, on ``slicer_offset``  each slicer but wire 0's, seed 1000 s + 2
=============  =========================================  =========================================

s is the ``--seed`` of the command (1 in the bench). Skew and offset follow the receive chain's budget. Wire 0 stands for the transistor lane, so it has no skew and the bench's own offsets. Every output states the noise, jitter, skew and offset it used.

BER estimate
------------

The BER is an estimate from the statistical eye of the same pulses, never a count. At a sampling time, the 32 largest cursors of the other data bits and of the aggressor are convolved exactly on a 0.05 mV grid and the rest are taken as Gaussian, with the noise. The chance of a wrong decision for the bit sampled is summed over that distribution for a one and a zero, with the sensitivity band, and averaged over the jitter. The opening of a slicer is the width around its trained sampling time, at its trained threshold, over which the estimate stays at or below 1e-12. For example, a 100 mV pulse with 24 ps raised-cosine edges and 1 mV of noise is open wherever it stands above 14.07 mV, which the test of the statistical eye checks.

Commands
--------

Every figure is printed as ``name = number``, followed by notes that start with ``#``. A failure to run gives a message and a non-zero exit, and no figure.

``scrim_model bench --params FILE [--codes-out FILE] [--trace FILE] [--bathtub FILE] [--seed N]`` first finds the worst aggressor phase, then trains each channel from one reset of both dies (20 ns) with no strap, for at most 400 µs.

=============================  =============================================================================
Figure                         Meaning
=============================  =============================================================================
``train_time_long_us``         reset release to status done on the long channel, with the aggressor
``train_time_short_us``        the same on the short channel
``open_ui_long``               the smallest opening of the 32 slicers at their trained codes, long channel
``open_ui_short``              the same on the short channel
``unreachable_fail_reported``  1 when the 120 mm channel ends with fail and cause NO_WINDOW, DEAD_STREAM or VERIFY
``aggressor_phase_ps``         aggressor launch after the data's, within one UI, of the smallest worst-case eye height on wire 0 (1 ps steps, noise and jitter off, reset boost)
=============================  =============================================================================

A channel that must train and does not gets 999 µs and its cause in a note. Its opening is still taken, at the codes it ended on. ``--codes-out`` writes wire 0's codes on the long channel as ``BOOST DELAY_EVEN DELAY_ODD TRIM_EVEN TRIM_ODD``, ``--trace`` its codes and state at each change, and ``--bathtub`` the estimated BER of its even slicer against phase.

``scrim_model compare`` runs wire 0 alone on the long channel at the boost of ``--codes``, with noise and jitter off, on the lane's ``sent.bits`` and its PRBS31 aggressor (``--aggressor-seed``, ``--aggressor-count``, bit 0 launched ``--aggressor-shift`` after data bit 0). The slicer input is summed on a T/64 grid and measured by ``measure_eye`` as the lane's eye is, with the same settle and a search over 160 UI. It prints ``model_eye_height_mv``, ``model_eye_width_ui`` and their errors against ``--transistor-height-mv`` and ``--transistor-width-ui`` in percent.

``scrim_model train --params FILE --channel long|short|long80|beyond`` trains one channel and prints ``train_time_us``, the status fields, the boost and every wire's codes. It takes ``--seed``, ``--noise-mv``, ``--jitter-ps``, ``--limit-us``, ``--aggressor-phase-ps``, ``--dead-data-wire``, ``--dead-clock 1``, ``--trace`` and ``--codes-out``.

The plots come from the bench's files:

.. code-block:: sh

   gnuplot -e "trace='training_trace.txt'; bathtub='bathtub.txt'; stem='doc/plots/model_tt'" model/plot_model.gp

which writes ``model_tt_training.png`` and ``model_tt_bathtub.png``.

Link API
--------

The logic bench builds on ``model/link.hpp``. A ``Link`` is made on an ``Analog`` (the pulses of one channel at one corner) and ``LinkOptions``, and drives the Verilated ``scrim_tx`` and ``scrim_rx``. Other logic can be passed in through ``TxLogic`` and ``RxLogic``, as the tests do.

.. code-block:: cpp

   Parameters parameters = read_parameters("model_params.txt");
   Analog analog(parameters, package_channel(ChannelName::long_channel));
   LinkOptions options;                 // 1 mV, 1 ps, seeds as above
   Link link(analog, options);
   link.reset(Die::tx, 20e-9);
   link.reset(Die::rx, 20e-9);
   link.run_until(200e-6, [&] { return link.status().done || link.status().fail; });

===============================================  ====================================================================
Call                                             Does
===============================================  ====================================================================
``LinkOptions``                                  noise, jitter, skew and offset with their seeds, aggressor phase, dead data wire, dead clock, per-wire delay offsets of both slicers and of the odd slicer alone, ``clock_local`` frequency
``run_until(t)``, ``run_for(d)``                 runs every event up to a time
``run_until(t, done)``                           also stops when ``done()`` holds after a sampling of the receiver
``reset(die, d)``                                asserts a die's reset now, releases it after d; one die can restart alone
``write_register(die, address, value)``          presented for one word cycle of that die from its next falling word-clock edge, in order
``read_register(die, address)``                  combinational read now
``set_user_words``, ``set_user_source``          payload words for the transmitter, held or asked for each word cycle
``rx_outputs()``                                 ``rx_word``, ``rx_word_valid``, codes and status as last sampled
``status()``, ``codes(w)``, ``boost()``          the same, decoded
``status_now()``                                 evaluates the receiver and decodes its status now
``on_sample(hook)``                              called after each sampling of the receiver's outputs
``set_dead_data_wire``, ``stop_clock``           faults from now on
``set_delay_offset(w, s)``                       moves a wire's sampling instants from its next four periods
``sampling_time``, ``threshold``                 a slicer's phase after the launch of the bit it decides, and its threshold
===============================================  ====================================================================

Logic bench
-----------

The logic bench (``scrim_logic_bench``, run by ``make logic``) closes the training loops of both dies around the link model on the typical corner's committed parameters (``tests/cases/logic/parameters_tt.txt``). Each case starts from a reset of both dies on the long channel with its aggressor at the worst phase, unless the table says otherwise, with 1 mV rms noise, 1 ps rms jitter and the draws of ``--seed`` (1 by default). A case fails on any miss, and the bench ends with ``failures = N`` and ``cases = 10``. ``bench/logic.sh`` runs the training testbench of the logic after it (``rtl/README.md``, Tests) and adds its seven cases to both figures, so the logic row counts 17 cases.

===================  ==========================================================================================
Case                 Checks
===================  ==========================================================================================
``long-and-short``   Training is done within 100 µs on the long and the short channel, with every trim short of the end of its range and every delay inside its reported window. The same link with noise and jitter off, strapped to those codes, makes no error in at least 10,000 decisions a slicer.
``beyond-reach``     The 120 mm channel ends in fail with NO_WINDOW, DEAD_STREAM or VERIFY, never shows done, and the fail holds.
``dead-data-wire``   Wire 5 held at 0 V fails with DEAD_STREAM, on the short channel and on the long one with the aggressor at every 4 ps over a UI.
``dead-clock-wire``  With no forwarded clock from reset, and with the clock stopped in the phase step, status shows NO_CLOCK within 1 µs and keeps it.
``two-eyes``         Eight wires hold two eyes in their sweep and carry an even-to-odd skew (below). Every wire trains with its odd slicer within a third of a UI of one UI after its even slicer, its even and odd windows share at least ``min_window`` codes, and the interleaved stream makes no error in at least 20,000 bits a wire.
``rx-restart``       The restart procedure of the logic, by the restart bit and by a reset of the RX die, trains again with every trim within 3 codes of the first training. A restart on live PRBS ends in TIMEOUT in state 1.
``payload``          Fixed and then counting user words arrive on every wire with none lost, repeated or rotated.
``fifo-sweep``       Wire 3's delays walk over codes 0 to 127 and back during payload. Its words match its own decisions with no word lost or repeated, and the other wires stay clean.
``prbs31-restart``   After a training on PRBS7, PRBS31 is selected on both dies and the RX is restarted by the procedure of ``rx-restart``. It must train again, and then every bit sent must follow PRBS31, the interleaved stream must make no error in at least 20,000 bits a wire, and the receiver's error counters (the interleaved stream of every wire) must count no error from a checker clear.
``prbs31-centres``   Both dies train from reset with PRBS31 selected during the TX's quiet time. The same link with noise and jitter off then takes 1,024 decisions a slicer at each delay code from 0 to 127 at the trained trims, and at each trim from -63 to 63 at the trained delays. Every trained delay must lie within 2 codes of the middle of its error-free run of codes, and every trained trim within 2 codes of the middle of its error-free run over the threshold step's own span (its offset result ±32), because the model's eye is taller than that span.
===================  ==========================================================================================

In ``two-eyes`` the odd-numbered wires are moved so that the even slicer's eye sits at code 4 or 10 at the start of the sweep and the next eye a UI later, and their odd clocks get an odd delay offset of 0.15 UI (12.5 ps). The phase step takes a code as common only where both slicers pass. Without the skew the two slicers' gaps between eyes nearly line up, so a phase step broken to take a code where either slicer passes still found the eyes apart on some seeds, and the case passed. With the skew the odd slicer's open codes lie across the even slicer's gap, the broken rule sees one run over the whole sweep and puts both slicers at its top end, and the case fails. The runs are in the design notes (Logic and link model).

The tolerance of ``prbs31-centres`` follows from the sweeps' step of one code. Each end of a passing run can move a code against the noise-free eye, and the centre rounds down by half a code. A failed point inside an eye moves the centre by half its distance from the nearer end, up to a quarter of the eye, which is about 17 codes of a 67-code delay eye at tt and 16 of the threshold step's 65 trims. A split more than 4 codes inside an eye is therefore caught. At seed 1 the trained delays lay at most 1 code and the trims 0 codes from their middles. The case covers the density limits of the sweeps (design notes, Logic and link model), and with the earlier limits of 40 and 60 % ones it failed.

The ``prbs31-restart`` case covers finding F4 of the design review (third review), a tile whose slicer checkers know only PRBS7. With the slicer checkers tied to PRBS7 in a local build, the restart ended in NO_WINDOW in the phase step, as the finding expects.

Results
-------

The model bench ran at every corner in the CI run of commit e123b19, on the parameter files that ``bench/characterise.sh`` wrote in the same runs. A model bench run takes about 20 CPU-seconds after the characterisation, as timed by hand outside CI on parameter files of the same script.

==========================  ======  ======  ======  ============
Figure                      tt      ss      ff      Limit
==========================  ======  ======  ======  ============
train_time_long_us          39.55   39.47   39.61   100
train_time_short_us         39.54   39.46   39.61   100
open_ui_long                0.7911  0.7684  0.7855  0.25 or more
open_ui_short               0.8196  0.7886  0.8346  0.25 or more
unreachable_fail_reported   1       1       1       1
aggressor_phase_ps          2       22      74
==========================  ======  ======  ======  ============

On the long channel wire 0 trained to boost 9 with delay codes 55, 66 and 95 (even) and 49, 58 and 93 (odd) at tt, ss and ff, and trims within one code of 0. After training, the receiver's error counters counted no PRBS error on the interleaved stream of any wire in 5 µs on each channel. The lane then ran on those codes, and the model's eye on the lane's own bits came within 8.06 % of the transistors' in height and 1.24 % in width at every corner (``doc/lane.rst``).

The training trace of wire 0 on the long channel at tt (``doc/plots/training_trace.png``) and the estimated BER of its even slicer against phase (``doc/plots/bathtub_long.png``, an estimate with 1 mV rms of noise and 1 ps rms of jitter) are drawn from that run's typical model bench by ``make model-plots``.

The 80 mm channel is within reach. It trains at every corner, with a smallest opening of 0.41 to 0.42 UI at tt and ss and 0.26 UI at ff, so the channel beyond reach is 120 mm (design notes, Logic and link model).

What the model leaves out
-------------------------

The front end is linear, so it does not compress on large inputs. There is no supply noise and no coupling through the supplies. A slicer decides at random within its sensitivity and is otherwise ideal, so its metastability beyond the sensitivity and its hysteresis are not modelled. The aggressor's far end is held at 50 Ω without its pad, the pads at the near ends are a fixed 150 fF, and the channel does not spread with the corner. A code change takes effect at the next rising edge of the wire's clock rather than inside the interpolator, so a glitch on a coarse step is not seen.

Tests
-----

``ctest`` runs the model's tests (``tests/model``). They check:

- the parameter reader on the hand-written case ``tests/cases/model/hand.txt``, and on that case with a garbled part, a missing record, a missing delay code and a non-finite number, each of which must fail;
- a two-cursor pulse through an ideal line, whose eye is computed by hand;
- the statistical eye against the erfc of one Gaussian term, and its opening against the edges of a known pulse;
- a pure delay and gain, on which every decision is the bit sent, and an inverted transmitter, on which every decision is inverted;
- the rising crossing of the forwarded clock, which an inverted clock path moves by a UI;
- the ss file of the characterisation (``tests/cases/model``) at the ends of the delay range, where the odd sample comes long after the wire clock's edge;
- an odd delay offset, which moves the odd slicer of its own wire and nothing else;
- register writes and reads on the Verilated dies;
- the aggressor's bits against those of ``scrim_stimulus``.
