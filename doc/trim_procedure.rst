Production trim
===============

yarnel is trimmed once, in production, at 27 °C and 1.8 V. The f0 code
(F0_5 .. F0_0) scales the current of every transconductor together, so it moves
f0 and leaves Q alone. The Q code (Q_4 .. Q_0) sets the current of the damping
transconductor GQ alone. Both codes are static pins. The reset codes
(``f0_reset_code`` and ``q_reset_code`` in the settings table below) centre a
typical part near 2.00 MHz and Q = 8. The code pins are bare CMOS gates with no
pull or reset, so an undriven pin floats and the macro has no defined code of its
own. Your tester must drive the reset codes before the first measurement.

The trim is the Python function ``yarnel.trim.trim``. Your tester supplies one
callable, ``measure(f0_code, q_code)``, which applies the two codes, measures the
gain magnitude of the macro at five fixed frequencies and returns the readings.
The function chooses the codes from these readings and returns them with the
final f0 and Q. When the part or its readings fail, it raises ``TrimError``
and returns no code, and you must not write codes to that part.

The input pins reach the tester through its coupling capacitors, and their
common mode sets the gain of the input unit. After power-up you must wait
200 us before the first measurement, and after each change of the f0 code
``measure`` must wait 1 ms before it reads (pins_settle and code_wait rows,
pins_settle bench with the tester's 50 ohm and 10 nF per pin). A change of the
Q code alone needs no wait.

Tester interface
----------------

``measure`` returns a list of five ``(frequency_hz, gain)`` pairs in this order:

.. list-table::
   :header-rows: 1

   * - Reading
     - Frequency
   * - 0
     - 1.4 MHz
   * - 1
     - 1.7 MHz
   * - 2
     - 2.0 MHz
   * - 3
     - 2.4 MHz
   * - 4
     - 2.8 MHz

The gain is the linear magnitude from the tester source to the differential
output (OUTP - OUTN), as a positive number. Its scale is free, because a gain
error common to all five readings changes neither f0 nor Q. Each frequency tag
must match the requested frequency within 0.1%. The codes passed to ``measure``
are always inside 0 to 63 and 0 to 31.

The readings need a random error of 0.1 dB rms or better between the five
frequencies. At that accuracy the f0 estimate has a spread (sigma) of 0.14% and
the Q estimate 1.4%, and no part out of 500 trials at 2.00 MHz and Q = 8 fell
outside 7.2 to 8.8. Larger errors widen the Q spread in proportion. At 0.2 dB
rms the Q spread is 2.8%, and the residual checks below begin to refuse good
parts (0.2% of them at Q = 8.8).

Estimating f0 and Q
-------------------

An ideal bandpass obeys 1/\|H\|² = A + B f² + C/f². The five readings are fitted
to this form by least squares, each weighted by its own \|H\|², so that the fit
minimises relative error. From the fit,

.. math::

   f_0^4 = C/B, \qquad Q^2 = \frac{\sqrt{BC}}{A + 2\sqrt{BC}}, \qquad
   |H(f_0)| = \frac{1}{\sqrt{A + 2\sqrt{BC}}}

The weighting matters. Without it, the denominator of Q² is a small difference
of two large terms, and the same 0.1 dB errors put 18% of parts outside 7.2 to
8.8.

Procedure
---------

1. Drive the reset codes and measure.
2. If f0 is more than 1% from 2.00 MHz, set a new f0 code from
   f0 ∝ (N0 + code)\ :sup:`α`, rounded to the nearest code. Measure again, and
   check that f0 moved as predicted. Repeat from the new reading until f0 is
   within 1% or the code no longer changes.
3. If Q is more than 4% from 8, take the damping of the present code from
   Q_a = Q / (1 + 2Q / A_vo), which gives gQ/g = 1/Q - 2/A_vo. The damping
   needed for Q = 8 is 1/8 - 2/A_vo, and the ratio of the two is mapped to a code
   through gQ ∝ (N0q + code)\ :sup:`β`. Measure again, and check that Q moved
   as predicted. Repeat from the new reading until Q is within 4% or the code no
   longer changes.
4. Accept the part when the last measurement, taken at the final codes, gives f0
   and Q inside 1.96 to 2.04 MHz and 7.2 to 8.8, each limit narrowed by three
   spreads of its estimate (0.42% for f0 and 4.2% for Q at 0.1 dB rms). Write
   the codes.
5. If the estimate lies inside the limits but not inside the narrowed ones,
   measure once more at the same codes. Accept the part when the mean of the two
   estimates lies inside the limits narrowed by three spreads of the mean (0.30%
   and 3.0%), and refuse it otherwise.

Steps 4 and 5 matter at the ends of the DACs, where the code cannot move further
and the last estimate can lie anywhere inside the limits. Without them, a part at
Q code 31 whose true Q is 8.83 was accepted in one trial out of six with 0.1 dB
errors, on an estimate that read just under 8.8. Inside the DAC ranges, steps 2
and 3 leave f0 within 1% and Q within 4% of target, which the narrowed limits
accept on one reading.

When the code needed lies just beyond 0 or the top code, the end code is taken
if it is predicted to land inside the limits.

The trim stops after 12 measurements at most, which is 60 gain readings. In
simulation with 0.1 dB errors, parts across the design range took one to six
measurements. A part whose Q responds 50% more strongly than the settings assume
settles in a damped swing and took up to nine.

Settings
--------

Every constant is a field of ``yarnel.trim.TrimSettings``. The defaults are
this macro's own: the reset codes come from ``spice/yarnel_codes.spice``, which
the netlists and benches read, and the DAC laws and the unit's DC gain come from
``yarnel/design.toml``, which names the block testbench behind each value. The
table below is written by ``doc/gen_trim_table.py`` from the defaults, so run it
again after you change either file.

.. include:: trim_table.rst

A re-measured change passes when it differs from the predicted change by no more
than floor + slope × \|predicted change\|. Each floor is five times the spread of
the difference of two estimates at 0.1 dB. The f0 slope covers a true α within
30% of the default 1.16 (0.81 to 1.51). The bias block's testbench gives α of
1.13 to 1.22 at the reset code at tt, slow and fast, and 1.23 to 1.32 at code 0.
The Q slope covers the loss that Q_a leaves out (the
excess phase of the transconductors), which can move a Q step by up to 50%.

Errors
------

Every failure raises ``TrimError``. Its message names the cause, and its
``measurements`` attribute holds the measurements taken up to that point.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Message contains
   * - no readings, or not a list
     - ``returned no readings``, ``not a list of readings``
   * - more or fewer than five readings
     - ``readings returned, 5 expected``
   * - a reading that is not a (frequency, gain) pair
     - ``not a (frequency, gain) pair``, ``fields``
   * - a missing or non-numeric frequency tag
     - ``no frequency tag``, ``not a finite number``
   * - a frequency reported twice
     - ``reported twice``
   * - readings out of the order above
     - ``out of order``
   * - a tag that is not a requested frequency
     - ``was requested``
   * - a gain that is missing, non-numeric, NaN, infinite, zero or negative
     - ``missing``, ``not a number``, ``not finite``, ``not positive``
   * - B or C of the fit not positive, so there is no resonance
     - ``both must be positive``
   * - Q² not positive
     - ``which is not positive``
   * - weighted fit residual above 0.2
     - ``of the weighted fit``
   * - unweighted fit residual above 1.0 while f0 is within 10% of target
     - ``of the unweighted fit``
   * - f0 or Q did not move as the new code predicted
     - ``was predicted to give``
   * - the code needed lies outside 0 to 63 or 0 to 31
     - ``outside 0 to 63``, ``outside 0 to 31``
   * - Q too high to trim with the assumed A_vo
     - ``leaves no damping``
   * - the final f0 or Q lies outside its limits
     - ``final f0``, ``final Q``
   * - the mean of two final readings lies within three spreads of a limit
     - ``within the estimate's error``
   * - 12 measurements taken without convergence
     - ``measurement bound``

A wrong reading at 2.0 MHz
--------------------------

Near f0 the 2.0 MHz reading alone sets Q. In the weighted fit that reading has a
leverage near 1, so the fit follows it and shows almost no residual. A reading
doubled there gives Q = 16.4 with a largest weighted residual of 0.04, below the
0.09 that 0.1 dB errors reach. The trim therefore also fits the same readings
without weights while f0 is within 10% of 2.00 MHz. That fit is held by the
skirt readings, and the doubled reading leaves a residual of 1.57 against 0.6 or
less from 0.1 dB errors at Q = 8. Off target the check is not made, because the
peak then falls on another reading and noise alone can pass the bound, and Q is
not used there.

With 0.1 dB errors on top, about one doubled reading in seven passes the
residual check. Its Q of about 16 then needs a Q code beyond the range, fails the
prediction, or fails the final window, so the part is still refused. A reading
halved at 2.0 MHz gives Q near 4 and is refused in the same way.
