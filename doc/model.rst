Behavioural model
=================

``model/yarnel.va`` is a Verilog-A model of the trimmed biquad with the macro's
pins. ``make model`` compiles it with OpenVAF to ``build/model/yarnel.osdi``,
which ngspice loads with ``pre_osdi`` (``yarnel.model.osdi_control``) and the
sign-off run through ``[spice] osdi``. Instances take an N prefix and a
``.model`` card of module ``yarnel_va`` (``yarnel.model.card``). The model is
continuous-time only, so it can run in any ngspice analysis.

Equations
---------

Voltages are differential (P less N), transconductances are per half and
capacitances per side, as in the plan's budget. Each unit passes +gm times its
differential input into OUTP less OUTN. With g = 8 gm for G1 and G2:

.. code-block:: text

   c_bp d(bp)/dt = gm u_in(v_in) - gq u_q(bp) - g u(lp) - (gm + gq + g)/a_vo bp
   c_lp d(lp)/dt = g u(bp) - g/a_vo lp
   u(x)   = x + k3 x^3 - tau_g dx/dt,      tau_g = tau gm_ref/gm
   u_q(x) = x + k3_q x^3 - tau_q dx/dt,    tau_q = tau gm_ref/gq
   u_in(x) = x + k3 x^3
   out    = a_buf (bp + k3_buf bp^3) + voff

   gm = gm_ref ((n0 + code)/(n0 + f0_ref))^alpha
   gq = gq_ref ((n0 + code)/(n0 + f0_ref))^kappa ((nq0 + qcode)/(nq0 + q_ref))^beta

alpha and beta take one value below the reference code and another above it.
OUTP and OUTN sit at vocm plus or minus half of out, each through r_out. Each
input pin sees r_in to vcmi, and the supply draws idd. A cubic with a negative
coefficient is held flat beyond its fold, far above the signal levels, because
a folding cubic gives the loop false operating points (see the design
failures). The excess phase is a zero rather than a pole, because the
degenerated unit leads at 2 MHz: tau is negative. The input unit has no
delay, because it only turns the phase of the drive, and a time derivative of
the input pins makes ngspice's time step stall behind the tester or the
transducer.

Parameters
----------

Every parameter of a corner comes from that corner's block simulations, run
by the model bench (``benches/model.py``) through the sign-off run's own
header and cells. The bench writes no file that another bench reads.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - c_bp, c_lp
     - extracted core, each node's sides held together with its common mode
       left to the units' CMFB, driven differentially at 2 MHz (MIM units,
       extracted wiring and device capacitance)
   * - gm_ref, alpha_below, alpha_above
     - unit block, integrator unit at f0 codes 0, 28 and 63, 2 MHz, outputs
       held at the filter's common mode
   * - gq_ref, beta_below, beta_above, kappa
     - unit block, damping unit with its output crossed onto its input, at Q
       codes 0, 19 and 31 and f0 codes 0 and 63 (kappa is the mean of the
       exponents below and above the reset code)
   * - a_vo
     - unit's transconductance over its output conductance at 10 kHz
   * - tau
     - unit's phase at 2 MHz at the reset code
   * - k3, k3_q, a_buf, k3_buf
     - slow ramp of every block's differential input to 0.2 V, fitted with an
       odd polynomial within 0.15 V
   * - vocm, r_out
     - buffer block at the filter's common mode, unloaded, and with a test
       current into OUTP
   * - voff
     - the first integrator's output current at zero input, referred to BP,
       and the buffer's own offset (both zero at nominal)
   * - r_in, vcmi, idd
     - the input resistor at 0.1 V, VCMI of the bias block, and the supply
       currents of the bias block, Q DAC, one unit (times 17), the damping
       unit and the buffer

The common mode matters: the filter's nodes settle a few millivolts off VCM
(about -2 mV at tt, +5 mV at slow and -11 mV at fast), and the unit's gm moves
by about 0.1% per millivolt, so the unit block runs at the common mode that
the held core settles to.

Model against the transistors
-----------------------------

The bench runs the model and the macro with its core extracted through the
same tester source and 0.5 pF loads at f0 codes 0, 28 and 63 (Q code 19) and
at Q codes 0 and 31 (f0 code 28), each macro sweep spanning 1.35:1 around the
model's f0. Row model_f0 takes the largest f0 error of the five. The bench
also prints the model's Q, the output offset and common mode and the supply
current of both, and the model's HD3 at its f0 at the reset codes with
200 mV peak-to-peak out. Note that the transistors' HD3 row is taken at the
trimmed codes, and that the model holds the cubic coefficients of the reset
code at every code.

The figures of the sign-off run are in the datasheet. The planted fault
``tests/faults/f0_bus_reversed.patch`` (the f0 bus reversed at the macro
level) moves the macro's f0 at the reset code by 13% while the model, fitted
from the bias block on its own pins, follows the code, so row model_f0 fails
under it.
