.. This table is written by doc/gen_trim_table.py from yarnel.trim.TrimSettings.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Field
     - Default
     - Meaning
   * - ``n0``, ``alpha``
     - 94, 1.16
     - f0 ∝ (n0 + code)\ :sup:`alpha`
   * - ``f0_reset_code``
     - 28
     - f0 code that the tester drives first
   * - ``n0q``, ``beta``
     - 33, 1.7
     - gQ ∝ (n0q + code)\ :sup:`beta`
   * - ``q_reset_code``
     - 19
     - Q code that the tester drives first
   * - ``a_vo``
     - 115
     - DC gain of one transconductor unit
   * - ``f0_aim``, ``q_aim``
     - 0.01, 0.04
     - a step is taken only when the reading is further from target
   * - ``residual_bound``
     - 0.2
     - largest relative residual of 1/\|H\|² in the weighted fit
   * - ``peak_residual_bound``
     - 1
     - largest relative residual of an unweighted fit, within 10% of 2.00 MHz
   * - ``f0_prediction_floor``, ``f0_prediction_slope``
     - 0.01, 0.3
     - allowed error of the f0 change in ln f0
   * - ``q_prediction_floor``, ``q_prediction_slope``
     - 0.1, 0.5
     - allowed error of the Q change in ln Q
   * - ``f0_estimate_sigma``, ``q_estimate_sigma``
     - 0.0014, 0.014
     - spread of one f0 and Q estimate at 0.1 dB rms
   * - ``guard_sigmas``
     - 3
     - final estimates clear each limit by this many spreads
   * - ``max_measurements``
     - 12
     - measurement bound
   * - ``frequency_tolerance``
     - 0.001
     - allowed error of a frequency tag
