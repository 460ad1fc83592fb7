Long records on the model
=========================

Three records are too long for CI, so they run on the Verilog-A model of the
trimmed biquad (``model/yarnel.va``, compiled by OpenVAF into
``build/model/yarnel.osdi``) and on its Python twin (``yarnel.model.transfer``).
The model holds one parameter set for each corner, which the model bench fits
from that corner's block simulations and prints as ``param_<name> = <value>``
lines in its command log. Each record trims its model parts with the production
trim (``yarnel.trim.trim``, with its default settings) before it measures them.

Every record writes a JSON file in ``doc/records/`` and a figure in ``doc/``.
The first line of each JSON file says that it is generated, and the file names
the run that made it: the commit of the worktree (with "with local changes"
when the worktree differed from it), the command, the date and time, the logs
that gave the parameters with their corner and netlist, and every failure and
refusal met on the way. A record that meets a failure still writes its files,
and its make target then exits non-zero.

Running the records
-------------------

Each record is a make target, and each depends on ``make model``. None of them
runs in CI. You run one with, for example::

    make linearity MODEL_RUNS=path/to/model_runs CI_RUN=path/to/spec

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Variable
     - Default
     - Meaning
   * - ``MODEL_RUNS``
     - ``build/signoff/yarnel/spec/model``
     - a folder holding ``tt/``, ``slow/`` and ``fast/``, each a run folder of the
       model bench with ``command.log``, ``header.spice`` and ``cells.spice``
       (``tt.log``, ``slow.log`` and ``fast.log`` also serve), or ``defaults``
   * - ``NOISE_RUN``
     - ``$(MODEL_RUNS)/tt``
     - a run folder at tt whose ``header.spice`` and ``cells.spice`` the noise run uses
   * - ``CI_RUN``
     - ``build/signoff/yarnel/spec``
     - the spec folder of a sign-off run, with ``values.csv`` and the run folders
       of ``dac_top``, ``dac_bottom`` and ``hd3``
   * - ``PARTS``
     - 1000
     - the number of model parts of the yield record

Note that ``signoff`` empties ``build/signoff/yarnel/`` at every run, so keep
the three corner runs of the model bench in a folder of their own before you
run the bench again.

``MODEL_RUNS=defaults`` takes the model's typical defaults
(``yarnel.model.DEFAULTS``) as tt, and scales them by the kit's corner spread of
res_high_po (13.8%) and the MIM capacitance (11.5%) for slow and fast: gm and gq
divided by 1.138 and both capacitances multiplied by 1.115 at slow, and by
0.862 and 0.885 at fast. This development set puts f0 at 0.788 and 1.311 of
typical. It is not a fit of any corner, and every record made from it says so.

The records take about 40 s (linearity), 30 s (spectrum, most of it the
transistor noise run) and 4 s (yield) on one core.

Linearity
---------

``make linearity`` measures the third harmonic (HD3) and the gain compression of
the trimmed model against its output level, at each corner. For each corner the
model part is trimmed first, with exact readings from the twin as the tester.
The compiled model is then driven from the tester source (50 ohm a side through
10 nF) with its outputs loaded by 0.5 pF, and an AC sweep gives its own f0. A
tone at that f0 is sized from the small-signal gain for each output level from
20 to 600 mV peak-to-peak differential, and sized again from the output, four
tones at most, until the output lies within 2% of its level. Each tone settles
for 40 cycles, and the last 16 cycles give HD3 (``yarnel.measure.hd3_dbc``) and
the amplitude of the fundamental. The compression is the small-signal gain at f0
over the gain of the fundamental, in dB, so it is positive when the gain drops.
The time step is a thousandth of a period.

The figure also shows the transistor HD3 of the CI run at 200 mVpp (the hd3 row,
with the core extracted and the other blocks from schematic).

The records below were run on commit 86b284c on 2026-12-24, each in a clean
clone, with the parameters that the model bench fitted in the
``signoff run --release`` of commit c23778d (its ``spec/model`` folder, tt,
slow and fast, core extracted and the other blocks from schematic), and with
that run's spec folder as ``CI_RUN``.

Run ``make linearity MODEL_RUNS=.../c23778d_release/spec/model
CI_RUN=.../c23778d_release/spec``:

=======  ============  ==========  ============  ============  ============  =================  ==============
Corner   Codes f0, Q   f0 (MHz)    HD3, 100 mV   HD3, 200 mV   HD3, 300 mV   Compression, 200   Largest output
=======  ============  ==========  ============  ============  ============  =================  ==============
tt       28, 19        1.9943      -81.4 dBc     -69.8 dBc     -63.7 dBc     0.03 dB            589 mVpp
slow     62, 19        2.0179      -75.1 dBc     -64.0 dBc     -58.4 dBc     0.09 dB            395 mVpp
fast     3, 19         2.0166      -86.8 dBc     -75.0 dBc     -68.6 dBc     0.01 dB            593 mVpp
=======  ============  ==========  ============  ============  ============  =================  ==============

The levels are peak-to-peak differential output. At slow the model could not
reach 500 and 600 mVpp (it gave 488 and 557 mVpp after four tones), and those
two points are failures of the record. The model holds each cubic flat beyond
its fold (0.62 V at slow, where k3 is -0.87 per square volt), and the input
unit, which takes the largest swing, reaches it there. At 600 mVpp the
compression is 1.65 dB at tt and 0.61 dB at fast. The transistor figures at
200 mVpp, taken at the transistors' own trimmed codes, are -66.0 dBc (tt),
-67.6 dBc (slow) and -63.1 dBc (fast), so the model reads 2 to 4 dB apart at
tt and slow and 12 dB better at fast, where the transistors trim near f0
code 0 and the model keeps the cubic coefficients of the reset code.

.. figure:: linearity.png

   HD3 and gain compression against output level, model fitted at each corner
   (run 86b284c, parameters of run c23778d). The squares are the transistors
   at 200 mVpp (hd3 row of run c23778d, core extracted).

The record does not cover:

- the macro itself at any level but 200 mVpp, where the hd3 row of CI gives
  the transistor figure, because the rest of each curve is the model's cubic;
- the supply and temperature of production trim, because each corner's part is
  trimmed with the parameters of that corner's own supply and temperature;
- even harmonics and mismatch, which the model does not hold.

Spectrum
--------

``make spectrum`` records the output spectrum of a 100-cycle burst at 2 MHz at
tt and the reset codes (``spice/yarnel_codes.spice``). The burst (50 mV from
DRIVE to N of ``spice/transducer.spice``, as the burst bench uses it) starts at
5 us and drives the compiled model through the transducer, with 0.5 pF on each
output. The transient runs 100 us with 1 ns steps, which holds the burst and 45
us of ring-down, so the record starts and ends quiet and the FFT needs no
window. Each bin is 10 kHz wide and reads the RMS value in it, so that a tone on
a bin reads its RMS value and noise reads its density times the root of the bin
width.

The model's transient has no noise, so the noise floor is an estimate. It comes
from an ngspice ``.noise`` of the transistor macro at tt and the reset codes,
driven from the transducer model, with the ``header.spice`` and ``cells.spice``
of a tt run folder and ``klu`` taken out of every ``.option`` line, because KLU
breaks ``.noise``. The record first runs ``.noise`` on one input bias resistor
(res_high_po, 100 squares) and fails unless its noise lies within 5% of 4kTR,
so that a silent poly resistor cannot lower the estimate. The output density is
integrated into one bin for the line on the figure, and over 1 to 4 MHz.

Run ``make spectrum MODEL_RUNS=.../c23778d_release/spec/model``, whose noise
run uses the ``header.spice`` and ``cells.spice`` of the model bench's tt folder
of that run (core extracted, other blocks from schematic):

==========================================  ======================
Figure                                      Value
==========================================  ======================
tone, RMS in the 2.000 MHz bin              -45.2 dBV
tone, peak output                           15.6 mV
noise density at the output at 2 MHz        549 nV/rtHz (estimate)
noise in one 10 kHz bin at 2 MHz            54.9 uV, -85.2 dBV (estimate)
noise over 1 to 4 MHz                       334 uV RMS (estimate)
tone over noise in the bin                  40.0 dB
res_high_po noise against 4kTR              1.000
==========================================  ======================

.. figure:: spectrum.png

   Output spectrum of the model fitted at tt with the noise estimate of the
   transistors (core extracted), run 86b284c, parameters of run c23778d.

The record does not cover:

- the noise in the time domain, because the transient has no noise (the
  estimate is not drawn into the burst);
- the noise at slow and fast, or at other codes.

Trim yield
----------

``make yield`` runs the production trim on 1000 model parts (``PARTS``), with the
twin as the tester, and judges each part on the twin's true response at its
final codes. Every part draws, from its own fixed seed:

- a process coordinate, normal with sigma 1/3 and clipped at -1 and +1, which
  interpolates every parameter between the tt set and the slow set (negative
  side) or the fast set (positive side), in its logarithm where the parameter is
  positive at all three corners and linearly otherwise;
- an f0 mismatch, by which both node capacitances are divided;
- a Q mismatch, applied to gq_ref through d ln Q / d ln gq of the tt set at the
  reset codes (-0.76 on the fitted tt set);
- a reading error on every tester reading, normal with 0.1 dB RMS, the gain
  accuracy that the trim procedure requires.

The mismatch sigmas come from the CI run in ``CI_RUN``. The f0 sigma is taken
from the reach_top and reach_bottom rows of its ``values.csv``, which give
mean - 3 sigma and mean + 3 sigma of f0 at codes 63 and 0 over 30 samples, so
sigma is their spread over 6, relative to their mean. The row q_step_mismatch
gives the spread of a Q step, not of Q, so the Q sigma is taken from the Q
anchor (``q_end``, Q at the reset Q code and the end f0 code) that every
mismatch sample of dac_top and dac_bottom prints in its ``command.log``. Each
sigma is the larger of its two ends and is used for every part.

A part is inside when the trim accepts it and its true f0 and Q lie within 1.96
to 2.04 MHz and 7.2 to 8.8. The true values come from
``yarnel.measure.f0_q_from_ac`` on 4001 points of the twin from 1 to 4 MHz. A
part on which the trim raises is refused. Each part is listed in
``doc/records/yield_parts.csv``.

Run ``make yield MODEL_RUNS=.../c23778d_release/spec/model
CI_RUN=.../c23778d_release/spec``, with the mismatch of that run (core
extracted):

=============================================  =============
Figure                                         Value
=============================================  =============
f0 sigma (reach_bottom, the larger of two)     1.20%
Q sigma (dac_bottom, the larger of two)        2.88%
parts                                          1000
inside                                         1000 (100.0%)
refused                                        0
accepted outside the window                    0
true f0 of accepted parts                      1.980 to 2.025 MHz
true Q of accepted parts                       7.59 to 8.57
measurements a part, least to most             1 to 5 (bound 12)
=============================================  =============

.. figure:: yield.png

   f0 before trim, true f0 and Q after trim, and measurements of each trim, on
   1000 model parts of the twin fitted at each corner, run 86b284c, parameters
   and mismatch of run c23778d.

The record does not cover:

- mismatch of the DAC steps or of any law, only of f0 and Q as a whole;
- process, supply and temperature apart, because each corner set holds all
  three, and the parts are trimmed with the set of their own corner;
- a tester source impedance, or reading errors correlated between the five
  frequencies;
- the compiled model, because the twin stands in for it (their agreement is a
  test of the model).
