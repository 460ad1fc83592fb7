Bias, f0 DAC and Q DAC
======================

Two leaf cells bias every transconductor of yarnel. ``yarnel_bias`` holds a
constant-gm core with its start-up circuit, the 6-bit f0 DAC, the replica servo
that makes VG5 and VCM, the separate input bias VCMI, the Q DAC reference
current IQ and the buffer sink bias VBB. ``yarnel_qdac`` takes IQ and sets the
current of the damping unit GQ through a 5-bit DAC and a replica of its own,
which makes VG5Q.

Both schematics are written by ``xschem/gen_bias.py``. Change the settings at
the top of the script and run it again rather than editing the schematics::

    python3 xschem/gen_bias.py
    make netlists

The benches ``benches/bias_block.sp`` and ``benches/qdac_block.sp`` are plain
ngspice decks. They include the netlists from ``build/xschem`` and the kit at
typical. For another corner you change the ``.lib`` section (``ss`` or ``ff``),
add ``continuous/parameters_res_high.spice`` and
``continuous/parameters_cap_high.spice`` (``_low`` at fast) from the same kit
folder after it, and set ``.param vdd`` and ``.temp``. The mismatch runs use
the ``tt_mm`` section with ``.option seed`` from 1 to 30.

yarnel_bias
-----------

Operation
~~~~~~~~~

The core is a beta multiplier. MN1 is a diode, MN2 is four copies of it over
R_B, and the PMOS mirror MP1 and MP2 forces equal currents, so that
I_ref = 1.00 uA at typical. The devices sit in moderate inversion, so that the
core current is close to proportional to absolute temperature over R_B and the
unit gm tracks 1/R_B. A copy of I_ref in R_x (a res_high_po like R_B) gives
V_R = 0.151 V.

The DAC reference MND sinks 4 I_ref from a diode of 84 unit sources. Every
unit source of the DAC shares that gate, so a unit carries
4 I_ref / 84 = 48 nA. The 98 fixed units and bit b (2^b units) drive VCM when
their bit is set and VSS otherwise. VCM is the gate and drain of three
replicas of a unit half (M1 over its triode M5), which therefore carry
I_h = I_u (N0 + code) each, with I_u = 15.9 nA and N0 = 98.

The servo amplifier compares the replica source SR with V_R and drives VG5.
It is a current-mirror OTA with a PMOS input pair, because both inputs sit
near 0.15 V while VG5 sits near 1 V. A 2 pF
cap_mim_m3_1 at VG5 sets its crossing below the mirror poles. VG5R is the gate
of the replica M5 and is tied to VG5 by the macro.

A copy of one unit half with its gates on VCM and VG5 sinks IQ from the Q DAC,
so IQ follows the f0 code and a change of the f0 code leaves the ratio I_Q/I_h
unchanged. A second copy feeds a PMOS mirror, which sources I_h into a diode
replica of its own. That diode is VCMI, and it biases the input pins through
the macro's 200 kohm resistors. VCM is left to drive gates only, so the
discharged transducer cannot pull it down at power-up. VBB is an nfet_01v8
W=2 L=2 diode fed with 1.5 I_ref from the core.

The start-up branch MSTART1 and MSTART2 lifts SU while the core is off. SU turns on
MSTART4, which pulls PB down into NB until MSTART3 sees the core current and pulls
SU low again. SU also turns on MNC, which holds the DAC gate line low until
the core runs. The line then charges up through its reference diode, which is
much faster than slewing it down with 4 uA through about 25 pF of unit gates.
The trickle through MSTART1 and MSTART2 is 0.3 uA.

Ports
~~~~~

======  ====  ===========================================================
Port    Dir   Function
======  ====  ===========================================================
F0_5    in    f0 code, MSB, CMOS level, static
F0_4    in    f0 code
F0_3    in    f0 code
F0_2    in    f0 code
F0_1    in    f0 code
F0_0    in    f0 code, LSB
VCM     out   filter common mode, gate and drain of the replicas
VCMI    out   separate copy of VCM for the input pin resistors
VG5     out   servo output, drives every M5 gate of the macro
VG5R    in    gate of the replica M5, tied to VG5 by the macro
IQ      in    sinks I_h from the Q DAC diode
VBB     out   buffer sink gate
VDD     in    1.62 V to 1.98 V
VSS     in    ground
======  ====  ===========================================================

Sizes
~~~~~

=====================  ===============================================  ==============================================
Devices                Size                                             Reason
=====================  ===============================================  ==============================================
MN1, MN2, MND          nfet_01v8 W=8 L=16, MN2 and MND with mult=4      moderate inversion and 128 um2 a device, for
                                                                        an estimated 0.5% mismatch of the core and
                                                                        of the DAC reference
RB                     res_high_po W=1 L=202 (about 66 kohm)            sets I_ref = 1.00 uA at typical
RX                     res_high_po W=1 L=460 (about 150 kohm)           V_R = 0.15 V from one I_ref
MP1, MP2, MPR          pfet_01v8_lvt W=4 L=20                           strong inversion, because the regular pfet
                                                                        leaves no headroom at 1.62 V and -40 C
MPB, MPT               pfet_01v8_lvt W=6 and W=8, L=20                  1.5 I_ref to VBB, 2 I_ref to the servo tail
MA1, MA2               pfet_01v8 W=60 L=3, wells on the tail            0.6 mV pair offset against V_R = 0.15 V
MA3 to MA6             nfet_01v8 W=4 L=20                               mirror mismatch small against the pair's gm
MA7, MA8               pfet_01v8 W=4 L=10                               output pull-up
CG5                    cap_mim_m3_1 32 x 32 um                          phase margin of the servo
F0 DAC unit            two pfet_01v8 W=0.5 L=20 in series               20 um2 in moderate inversion for a unit sigma
                                                                        under 1% (0.8% measured)
DAC switches           pfet_01v8_lvt W=1 L=0.5                          on with the gate at VSS at every corner
Replicas               nfet_01v8 W=2 L=1 on nfet_01v8 W=0.6 L=4         copies of the unit half, three of them for
                                                                        matching
=====================  ===============================================  ==============================================

The DAC settings are ``N0``, ``REPLICAS``, ``DAC_DIODE_UNITS`` and
``DAC_REFERENCE`` in the script. ``DAC_DIODE_UNITS`` moves the whole range, so
it is the setting that centres the reset code once the filter's f0 is known.

The block figures below were measured with 89 diode units. In the whole macro at
typical the filter came out at 2.00 MHz only at code 36 with 89 units (trim bench,
schematic), because the unit's gm at a given current is lower than the 6.28 uS
aimed at here. The diode was cut to 84 units, which raises every unit current by
6% and brings 2.00 MHz back near code 28, so that the span keeps its margin at the
slow corner.

Choice of N0 and the reset code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The exponent alpha = d ln gm / d ln I of a unit half under the servo was
measured over the codes. It is 1.28 at code 0, 1.19 at the reset code and
1.12 at code 62 at typical, and 1.35, 1.24 and 1.17 at slow. Because the step
is alpha / (N0 + code), the slow corner at code 0 sets N0. N0 = 98 keeps that
step at 1.38% and still gives an f0 span of 1.81 at typical. N0 = 86, which
assumes alpha = 1.2 everywhere, would give about 1.6% at slow (estimated from
the measured gm against current).

The reset code is the code nearest 6.28 uS per unit half at typical, which is
2.00 MHz with 4.0 pF and eight units. That is code 28 (6.262 uS, 1.994 MHz).
Code 29 gives 6.321 uS (2.013 MHz). The gm at 27 C and 1.8 V, divided by the
kit's MIM corner factor for a 2000 um2 capacitor (1.120 high, 0.886 low),
gives the coverage:

==================  =========================  ========================  ======
Corner at 27 C      Code                       f0 / 2.00 MHz             Margin
==================  =========================  ========================  ======
ss, R and C high    63                         1.045                     4.5%
ff, R and C low     0                          0.966                     3.4%
==================  =========================  ========================  ======

Measured figures
~~~~~~~~~~~~~~~~

All figures come from ``benches/bias_block.sp`` on the schematic netlist.
Typical is tt, 1.8 V, 27 C, slow is ss, 1.62 V, -40 C with R and C high, and
fast is ff, 1.98 V, 85 C with R and C low.

===============================  =======  =======  =======  ===============================
Figure                           tt       slow     fast     Unit and note
===============================  =======  =======  =======  ===============================
I_ref                            1.004    0.710    1.402    uA
V_R                              0.151    0.117    0.188    V
VCM                              0.840    0.841    0.858    V, reset code
VCMI                             0.844    0.840    0.867    V
VCMI - VCM                       4.2      -0.6     8.9      mV
VG5                              1.021    0.960    1.110    V
VBB                              0.664    0.703    0.640    V
IQ                               1.891    1.306    2.672    uA, pin at the Q DAC diode
I_h at the reset code            1.891    1.314    2.663    uA
Supply current                   25.7     17.9     36.3     uA (budget 30 at typical)
Servo error SR - V_R             0.82     1.29     0.56     mV
I_h at code 0                    1.469    1.021    2.069    uA
I_h at code 63                   2.418    1.680    3.405    uA
Largest I_h step                 1.023    1.024    1.023    percent, at code 0
Largest f0 step (gm)             1.312    1.382    1.276    percent, at code 0
f0 step from 1.3 x I_h step      1.330    1.331    1.330    percent
Smallest f0 step                 0.70     0.73     0.69     percent, at code 62
f0 span, code 63 / code 0        1.811    1.863    1.785
I_h step 31 to 32                0.774    0.769    0.776    percent
Loop DC gain, code 0             53.3     54.2     53.1     dB
Loop crossing, code 0            364      378      397      kHz
Phase margin, code 0             58.9     53.9     59.4     degrees
Phase margin, code 28            68.8     65.2     69.4     degrees
Phase margin, code 63            75.4     72.8     76.0     degrees
Start-up, 1 us ramp              6.5      9.3      8.3      us to 1% after the ramp
Start-up, 1 ms ramp              0        0        0        us, settled before the ramp ends
===============================  =======  =======  =======  ===============================

The f0 step is the step of gm of a unit half, which sets f0 directly because
every transconductor of the filter follows it. The start-up time is the latest
of I_h, IQ, VCM, VG5 and V_R, each within 1% of its final value. At 27 C the
ss and ff corners give a largest f0 step of 1.309% and 1.307% and spans of
1.810 and 1.806.

With the reset code held, the unit gm moves by -1.3% at 1.62 V and +1.1% at
1.98 V (tt, 27 C), and by -2.6% at -40 C and -0.3% at 85 C (tt, 1.8 V).

Mismatch
~~~~~~~~

The same deck was run at ``tt_mm`` with seeds 1 to 30. The steps at the carries,
in percent of I_h and of the unit gm, are below. A unit current sigma of 0.8%
follows from them (0.9% from the 3 to 4 step, 0.6% from the 31 to 32 step).

==================  ==========  ==========  ===============  ===============
Step (%)            I_h mean    I_h sigma   f0 mean + 3 sd   f0 mean - 3 sd
==================  ==========  ==========  ===============  ===============
3 to 4              0.997       0.024       1.367            1.170
7 to 8              0.948       0.024       1.280            1.102
15 to 16            0.895       0.036       1.240            0.957
31 to 32            0.778       0.037       1.051            0.787
largest             1.029       0.010       1.386            1.253
==================  ==========  ==========  ===============  ===============

The unit gm at the reset code has a sigma of 1.42% over the same runs. This
is the spread of f0 before trim that the bias adds. It comes from the servo
offset, the three replicas and the core and DAC reference mirrors. At three
sigma it is larger than the coverage margin at the fast corner, so a part at
that corner and that mismatch cannot be trimmed to 2.00 MHz.

yarnel_qdac
-----------

Operation
~~~~~~~~~

A diode of 31 units takes IQ = I_h from the bias block. The Q DAC units share
its gate, so each carries I_h / 31. The 33 fixed units and bit b (2^b units)
drive VG5Q when their bit is set and VSS otherwise. Two replicas of the
damping unit half (M1 with its gate on VCM over M5 with its gate on VG5QR)
take that current, so each carries I_Q = I_h (33 + code) / 62, which is
0.79 I_h at code 16.

The replica drains are VG5Q. The DAC current forces VG5Q, and with it the M5
gates, up until the replicas carry I_Q. The loop has one pole, at VG5Q. An
amplifier that held the drains at VCM would add a second high-impedance node,
and compensating it with a Miller capacitor across the replica gives a loop
that cannot be read at VG5QR. The drains therefore sit 55 mV to 121 mV above
VCM, which changes I_Q by 0.15% at typical because the degenerated stack has
tens of megohms of output resistance. VG5QR is tied to VG5Q by the macro.

Ports
~~~~~

======  ====  ===========================================================
Port    Dir   Function
======  ====  ===========================================================
Q_4     in    Q code, MSB, CMOS level, static
Q_3     in    Q code
Q_2     in    Q code
Q_1     in    Q code
Q_0     in    Q code, LSB
IQ      in    reference current from yarnel_bias (diode to VDD)
VCM     in    filter common mode, gate input only
VG5Q    out   degeneration gate of GQ
VG5QR   in    gate of the replica M5, tied to VG5Q by the macro
VDD     in    1.62 V to 1.98 V
VSS     in    ground
======  ====  ===========================================================

Sizes
~~~~~

=====================  ===========================================  ===========================================
Devices                Size                                         Reason
=====================  ===========================================  ===========================================
IQ diode and units     pfet_01v8_lvt W=0.5 L=20                     LVT keeps the IQ pin at 0.71 V or more, so
                                                                    that the IQ copy in the bias block stays
                                                                    saturated. Unit sigma about 2%, enough for
                                                                    steps of a few percent
DAC switches           pfet_01v8_lvt W=1 L=0.5
Replicas               nfet_01v8 W=2 L=1 on nfet_01v8 W=0.6 L=4     copies of the damping unit half
=====================  ===========================================  ===========================================

The settings are ``N0Q``, ``Q_REPLICAS`` and ``QDAC_DIODE_UNITS``, with
I_uq / I_h = 1 / (``QDAC_DIODE_UNITS`` x ``Q_REPLICAS``). N0Q = 33 is the top
of the range 28 to 33, because the gQ steps below are larger than expected.
The reset Q code is 16 until the whole filter sets it.

Measured figures
~~~~~~~~~~~~~~~~

All figures come from ``benches/qdac_block.sp``, which feeds the Q DAC from
``yarnel_bias`` at its reset code. The supply current is that of the Q DAC
alone and includes IQ.

===============================  =======  =======  =======  ===============================
Figure                           tt       slow     fast     Unit and note
===============================  =======  =======  =======  ===============================
I_Q at code 16                   1.497    1.032    2.119    uA
I_Q / I_h at code 16             0.792    0.785    0.796
VG5Q                             0.926    0.895    0.979    V
IQ pin voltage                   1.017    0.713    1.292    V
Supply current                   5.8      4.0      8.4      uA (budget 8 at typical)
I_Q at code 0                    1.009    0.695    1.429    uA
I_Q at code 31                   1.950    1.345    2.759    uA
Largest I_Q step                 3.03     3.03     3.03     percent, at code 0
Largest gQ step                  7.73     8.44     7.21     percent, at code 0
Smallest gQ step                 2.50     2.69     2.40     percent, at code 30
d ln gQ / d ln I_Q, code 0       2.50     2.72     2.34
d ln gQ / d ln I_Q, code 30      1.59     1.70     1.53
gQ span, code 31 / code 0        3.63     4.11     3.37
Loop DC gain, code 0             50.5     53.4     48.4     dB
Loop crossing, code 0            7.1      7.3      7.4      MHz
Phase margin, codes 0, 16, 31    85.2     84.4     85.5     degrees, least of the three
Start-up, 1 us ramp              7.0      9.9      8.8      us to 1% after the ramp
Start-up, 1 ms ramp              0        0        0        us
===============================  =======  =======  =======  ===============================

The exponent of gQ against I_Q is 1.5 to 2.7, not 2 - alpha. With the gate at
VCM, a larger I_Q lowers the source of M1, so M5 sees a higher gate and a lower
drain and its conductance rises much faster than I_Q. A Q step is the gQ step
times b / (b + X), with b = gQ / g and X = gL / g. With X = 0.041, which is
what Q = 8 at code 16 implies at typical, the largest Q step is 3.5% (3.6% at
slow). With X = 0.02 it is 4.7% (4.9% at slow), and with X = 0 it is 7.2%
(7.8% at slow), against the specification's 5%. If the filter's losses are
small, you need a larger N0Q (about 50 at X = 0) and a wider ratio
I_uq / I_h to keep the range.

In the macro
------------

The steps bench (``benches/steps.py``, signoff run in a clean clone of commit
25d192c) sweeps every code of the whole macro,
schematic, at each corner's own supply and temperature, with the other code at
its reset value. f0 and Q are read from the AC response at the output.

==================  ================  ================  ================
Code                tt                slow              fast
==================  ================  ================  ================
f0 code 0           1.475 MHz         1.115 MHz         1.945 MHz
f0 code 28          1.977 MHz         1.512 MHz         2.590 MHz
f0 code 63          2.590 MHz         2.001 MHz         3.373 MHz
Q code 0            15.19             16.67             14.13
Q code 8            11.33             12.12             10.75
Q code 16           8.97              9.39              8.63
Q code 21           7.92              8.21              7.68
Q code 24           7.40              7.62              7.20
Q code 31           6.40              6.53              6.27
Largest f0 step     1.22% (code 0)    1.28% (code 0)    1.37% (code 0)
Largest Q step      3.95% (code 0)    4.30% (code 0)    3.74% (code 0)
==================  ================  ================  ================

The reset Q code is 21, the code nearest Q = 8 at typical with every loss of
the filter included. The Q steps are under the specification's 5% because the
filter's own losses dilute the steeper gQ law found at block level.
