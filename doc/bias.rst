Bias, f0 DAC, Q DAC and output buffer
=====================================

Three leaf cells bias the transconductors of yarnel and buffer its output.
``yarnel_bias`` holds a constant-gm core with its start-up circuit, the 6-bit
f0 DAC, the replica servo that makes VG5 and VCM, the Q DAC reference current
IQ and the buffer sink bias VBB. ``yarnel_qdac`` takes IQ and sets the current
of the damping unit GQ through a 5-bit DAC and a replica of its own, which
makes VG5Q. ``yarnel_buf`` drives the comparator from BP through two source
followers. The input pin bias VCMI has a block of its own (see the notes of the
input pin bias).

Both schematics are written by ``xschem/gen_bias.py``. Change the settings at
the top of the script and run it again rather than editing the schematics::

    python3 xschem/gen_bias.py
    make netlists

Three plain ngspice testbenches in ``benches`` exercise the cells on the
schematic netlists in ``build/xschem``:

===================  =====================================================
Testbench            What it runs
===================  =====================================================
``bias_block.sp``    operating point, every f0 code, the VG5 loop at codes
                     0, 28 and 63, start-up from a 1 us and a 1 ms ramp
                     with the input pins as the macro has them
``qdac_block.sp``    the Q DAC fed from ``yarnel_bias``, every Q code, the
                     VG5Q loop, start-up
``dac_block.sp``     one mismatch sample: the f0 and Q steps at every carry,
                     the unit gm at codes 0, 28 and 63
===================  =====================================================

The decks run at typical. For the slow corner you change the ``.lib`` section
to ``ss``, include ``continuous/parameters_res_high.spice`` and
``continuous/parameters_cap_high.spice`` from the same kit folder after it, and
set ``.param vdd=1.62`` and ``.temp -40``. The fast corner uses ``ff``, the
``_low`` files, 1.98 V and 85 C. ``dac_block.sp`` uses ``tt_mm``, and for the
slow and fast processes at 27 C and 1.8 V you use ``ss_mm`` or ``ff_mm`` with
the same resistor and capacitor files. Run it once for each seed, for example::

    cd benches
    for seed in $(seq 1 30); do
      sed -e "s|^\.include \.\./|.include $PWD/../|" \
          -e "s/^\.option seed=1$/.option seed=$seed/" dac_block.sp > /tmp/dac_$seed.sp
      ngspice -b /tmp/dac_$seed.sp > /tmp/dac_$seed.log
    done

A seed takes about 40 s, ``bias_block.sp`` about 2.5 minutes and
``qdac_block.sp`` about 2 minutes.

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

The DAC reference MND sinks 4 I_ref from a diode of 77 unit sources. Every
unit source of the DAC shares that gate, so a unit carries
4 I_ref / 77 = 52 nA. The 94 fixed units and bit b (2^b units) drive VCM when
their bit is set and VSS otherwise. VCM is the gate and drain of three
replicas of a unit half, which therefore carry I_h = I_u (N0 + code) each, with
I_u = 17.3 nA and N0 = 94.

Every replica is built from the pieces of the unit half in ``yarnel_ota``: M1
as two W=1 L=1 devices in parallel over M5 as two W=0.6 L=2 devices in series.
The settings ``UNIT_M1`` and ``UNIT_M5`` hold these pieces. They must follow
the unit, because a replica of another geometry carries a different current at
the same VG5 (a single W=2 L=1 device over a single W=0.6 L=4 device carries 4%
more than the pieces at tt and 8% more at slow).

The servo amplifier compares the replica source SR with V_R and drives VG5.
It is a current-mirror OTA with a PMOS input pair, because both inputs sit near
0.15 V while VG5 sits near 1 V. A 2 pF cap_mim_m3_1 at VG5 sets its crossing
below the mirror poles. VG5R is the gate of the replica M5 and is tied to VG5
by the macro.

At power-up the DAC drives VCM to the supply while VG5 is still low, because
the servo slews VG5 with its tail current alone. MBOOST, an nfet_01v8 with its
drain on VDD, its gate on VCM and its source on VG5, then pulls VG5 up to one
threshold below VCM. Once the loop has settled, VCM sits 0.08 V (slow, code 0)
to 0.47 V (fast, code 63) below VG5, so MBOOST is off. Its gate is on VCM and its source on VG5, so the
stability testbench opens it together with the servo at VG5R.

A copy of one unit half with its gates on VCM and VG5 sinks IQ from the Q DAC,
so IQ follows the f0 code and a change of the f0 code leaves the ratio I_Q/I_h
unchanged. VCM drives gates only. VCMI, the bias of the input pins, is made from
VCM and VG5 in the input pin bias block (see Input pin bias).
VBB is an nfet_01v8 W=2 L=2 diode fed with 1.5 I_ref from the core.

The start-up branch MSTART1 and MSTART2 lifts SU while the core is off. SU turns
on MSTART4, which pulls PB down into NB until MSTART3 sees the core current and
pulls SU low again. SU also turns on MNC, which holds the DAC gate line low
until the core runs. The line then charges up through its reference diode,
which is much faster than slewing it down with 4 uA through about 25 pF of unit
gates. The trickle through MSTART1 and MSTART2 is 0.3 uA.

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
MN1, MN2, MND          nfet_01v8 W=8 L=16, MN2 and MND with mult=4      moderate inversion and 128 um2 a device
RB                     res_high_po W=1 L=202 (about 66 kohm)            sets I_ref = 1.00 uA at typical
RX                     res_high_po W=1 L=460 (about 150 kohm)           V_R = 0.15 V from one I_ref
MP1, MP2, MPR          pfet_01v8_lvt W=4 L=20                           strong inversion, because the regular pfet
                                                                        leaves no headroom at 1.62 V and -40 C
MPB, MPT               pfet_01v8_lvt W=3 and W=4, L=10                  1.5 I_ref to VBB, 2 I_ref to the servo tail.
                                                                        Half the length of the core mirror keeps the
                                                                        gate capacitance on PB small
MA1, MA2               pfet_01v8 W=60 L=3, wells on the tail            0.6 mV pair offset against V_R = 0.15 V
MA3 to MA6             nfet_01v8 W=4 L=20                               mirror mismatch small against the pair's gm
MA7, MA8               pfet_01v8 W=4 L=10                               output pull-up
CG5                    cap_mim_m3_1 32 x 32 um                          phase margin of the servo
MBOOST                 nfet_01v8 W=1 L=0.5                              tens of microamperes into VG5 at power-up
F0 DAC unit            two pfet_01v8 W=0.5 L=20 in series               20 um2 in strong inversion for a unit sigma
                                                                        under 1%
DAC switches           pfet_01v8_lvt W=1 L=0.5                          on with the gate at VSS at every corner
Replicas               unit half pieces, see Operation                  three for VCM, one each for IQ, PV, SZ and the
                                                                        VCMI sink
MPV1, MPV2             pfet_01v8_lvt W=8 L=4, mult=3                    weak inversion, so that MPV2 stays saturated
                                                                        with VF at 1.47 V and VDD at 1.62 V
MFR, MF                nfet_01v8_lvt W=16 L=4                           weak inversion at I_h, and little DIBL between
                                                                        the diode and the follower
=====================  ===============================================  ==============================================

The DAC settings are ``N0``, ``REPLICAS``, ``DAC_DIODE_UNITS`` and
``DAC_REFERENCE`` in the script. ``DAC_DIODE_UNITS`` moves the whole range, and
``N0`` sets the step at code 0 against the span.

Choice of N0, the diode and the reset code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The range must reach 1.96 MHz at code 63 on a slow part and stay at 2.04 MHz or
less at code 0 on a fast part, both at 27 C and 1.8 V, at three sigma of the
mismatch run, on the extracted core. The spread at three sigma is 4.2% at code
63 on ss and 4.8% at code 0 on ff, so the range is placed between the two ends,
and it is made as wide as the largest step allows. N0 = 94 widens the span by
1.6% against N0 = 98, and the largest f0 step at code 0 is then 1.34% at typical
and 1.41% at mean + 3 sigma (below).

The drawn core adds about 280 fF of wiring to each node side, which lowers f0 by
about 6% from the schematic. With 79 diode units the DAC benches on the
extracted core (``benches/dac.py``, two mismatch samples at 27 C and 1.8 V) read
2.02 and 2.04 MHz at code 63 on ss and 1.86 MHz at code 0 on ff, which leaves
too little at the slow end. The diode is 77 units, which raises every unit
current by 2.6% and f0 by about 3.3%. The rows reach_top and reach_bottom of the
sign-off run judge both ends over 30 samples. Each diode unit moves f0 by about
1.4%.

The reset code is the code nearest 2.00 MHz at typical on the extracted core.
The steps bench gives 1.998 MHz at code 28, against 1.979 MHz at 27 and 2.017 MHz
at 29, so the reset code is 28.

Measured figures
~~~~~~~~~~~~~~~~

All figures come from ``bias_block.sp`` on the schematic netlist, at the reset
code 28, with the diode at 79 units. The 77 units of the final cell raise every
DAC current by 2.6%. Typical is tt, 1.8 V, 27 C, slow is ss, 1.62 V, -40 C with R and C
high, and fast is ff, 1.98 V, 85 C with R and C low.

===============================  =======  =======  =======  ===============================
Figure                           tt       slow     fast     Unit and note
===============================  =======  =======  =======  ===============================
I_ref                            1.004    0.710    1.402    uA
V_R                              0.151    0.117    0.188    V
VCM                              0.851    0.858    0.861    V
VCMI - VCM                       0.2      -19.4    9.4      mV
VG5                              1.069    0.992    1.172    V
VBB                              0.666    0.704    0.643    V
IQ                               2.061    1.420    2.916    uA, pin at the Q DAC diode
I_h                              2.068    1.436    2.914    uA
Supply current                   27.0     18.5     38.3     uA, without IQ (budget 30 at typical)
Servo error SR - V_R             0.90     1.34     0.65     mV
I_h at code 0                    1.591    1.105    2.242    uA
I_h at code 63                   2.665    1.851    3.757    uA
Largest f0 step (gm)             1.34     1.41     1.31     percent, at code 0
Smallest f0 step                 0.70     0.74     0.69     percent, at code 62
f0 span, code 63 / code 0        1.826    1.878    1.801
alpha at code 0                  1.26     1.32     1.23
alpha at code 28                 1.16     1.22     1.13
alpha at code 62                 1.09     1.14     1.07
Loop DC gain, code 0             52.4     53.4     52.1     dB
Loop crossing, code 0            334      352      364      kHz
Phase margin, code 0             62.2     57.3     62.6     degrees
Phase margin, code 28            71.5     68.1     72.0     degrees
Phase margin, code 63            77.5     75.0     78.1     degrees
===============================  =======  =======  =======  ===============================

The f0 step is the step of the unit gm, which sets f0 directly because every
transconductor of the filter follows it. alpha is d ln gm / d ln I_h.

The VCMI offset at slow comes from MPV2, which has 0.15 V across it against
0.72 V across its diode MPV1, so that SZ carries a little less than I_h.
Gin's input devices then carry about 6% less than the other units at slow,
which moves the gain of the filter and neither f0 nor Q.

Start-up
~~~~~~~~

``bias_block.sp`` loads the input pins with the macro's two resistors, 20 pF
from each pin to ground and 1 nF across the pins, all discharged. The time is
that after the end of the ramp until the signal stays within 1% of its final
value. The pins are judged by their common mode, and the supply current leaves
out IQ.

=====================  =======  =======  =======  =======
Signal, 1 us ramp      tt       slow     fast     unit
=====================  =======  =======  =======  =======
I_h and IQ             8.7      11.0     8.8      us
VCM                    5.2      6.4      5.0      us
VG5                    8.0      9.2      8.4      us
V_R                    6.3      8.5      6.9      us
VCMI                   8.2      8.8      7.8      us
Input pins             9.2      9.8      8.8      us
Supply current         8.2      7.7      6.8      us
=====================  =======  =======  =======  =======

Every signal has settled before the end of a 1 ms ramp. In the whole macro
(start-up testbench of the macro, schematic) the latest signal settles 10.6 us
(tt), 11.3 us (slow), 10.9 us (fast) and 8.1 us (ss, -40 C, 1.98 V) after a
1 us ramp, and VCMI, the pins and the supply current settle within 9.6 us at
all four.

The start-up time of the pins scales with the cable capacitance that they
carry. Through a production tester's 10 nF coupling capacitors the pins charge
with a time constant of 0.36 ms, so they settle in about 1.7 ms.

Mismatch
~~~~~~~~

``dac_block.sp`` was run with seeds 1 to 30 at 27 C and 1.8 V on tt, ss and ff.
The f0 step is the step of the unit gm between the codes named. The Q step is
the step of the damping unit's gQ diluted by the filter's loss,
(b(c+1) - b(c)) / (b(c) + X), with b = gQ / g, g the gm of eight unit halves
at the f0 reset code and X = gL / g = 0.03. The filter's losses on the
schematic give X = 0.030 to 0.033, and a smaller X gives a larger Q step.

=====================  ==========================  ==========================  ==========================
Step (%)               tt: mean, sigma, m + 3 sd   ss: mean, sigma, m + 3 sd   ff: mean, sigma, m + 3 sd
=====================  ==========================  ==========================  ==========================
f0, code 0 to 1        1.346  0.022  1.412         1.341  0.023  1.410         1.343  0.021  1.404
f0, code 1 to 2        1.329  0.024  1.399         1.324  0.024  1.397         1.325  0.022  1.392
f0, code 3 to 4        1.292  0.033  1.392         1.288  0.034  1.389         1.289  0.032  1.385
f0, code 7 to 8        1.225  0.041  1.347         1.221  0.041  1.344         1.222  0.039  1.339
f0, code 15 to 16      1.112  0.049  1.260         1.108  0.049  1.255         1.110  0.048  1.253
f0, code 31 to 32      0.931  0.063  1.119         0.926  0.063  1.114         0.931  0.060  1.112
Q, code 0 to 1         4.071  0.166  4.569         4.035  0.172  4.553         4.076  0.156  4.544
Q, code 1 to 2         3.989  0.170  4.500         3.960  0.179  4.498         3.986  0.158  4.459
Q, code 3 to 4         3.759  0.197  4.349         3.735  0.214  4.378         3.751  0.176  4.278
Q, code 7 to 8         3.376  0.234  4.076         3.363  0.259  4.140         3.358  0.204  3.969
Q, code 15 to 16       2.721  0.214  3.362         2.716  0.241  3.439         2.703  0.183  3.252
=====================  ==========================  ==========================  ==========================

The unit gm spreads by 1.77%, 1.46% and 1.29% (sigma) at codes 0, 28 and 63 at
typical, 1.39% at code 63 on ss and 1.61% at code 0 on ff. Most of it is the
bias block's own. A sensitivity run at typical (a 1 mV gate offset on each
device in turn, weighted by the kit's threshold mismatch for its area) gives the
share of each group at code 0:

==================  =============  ==================================================
Devices             sigma of gm    Note
==================  =============  ==================================================
MPR                 0.80%          V_R copy of the core current
Replica M5          0.79%          three replicas, both M5 pieces
MP2                 0.63%          core mirror
MA1, MA2            0.57%          servo pair, 0.6 mV of offset
MA7, MA8            0.48%          servo output mirror
MN1                 0.45%          core and DAC reference diode
Replica M1          0.39%          three replicas, both M1 pieces
MA3 to MA6          0.38%          servo mirrors
MND                 0.26%          DAC reference
DAC units           0.15%          reference diode and fixed units
All                 1.69%          1.43% at code 28, 1.28% at code 63
==================  =============  ==================================================

The low-threshold PMOS of the core mirror has nearly twice the threshold
mismatch of the regular one. A regular pfet halves its share, but at slow it
needs 1.4 V of gate drive, which leaves MN2 with 0.15 V across it, and the
start-up circuit as drawn then holds the core off. A stack of two
low-threshold devices of twice the length halves it as well, but quadruples the
gate capacitance on PB and lengthens the start-up to 22 us at typical. Doubling
the servo pair and the output mirror takes 0.1% off and costs 6 degrees of
margin at slow even with 3 pF at VG5. None of these is used.

Layout
~~~~~~

``layout/yarnel_bias.tcl`` draws the block in Magic with the kit's device
generators and explicit wires. Every placement and every wire comes from a
table at the top of the script: the unit pattern of the DAC, the device rows,
the metal2 tracks of each channel and the x of each metal3 trunk. You build the
cell and its picture from the project root::

    make build/layout/yarnel_bias.gds
    $PYTHON_EXE layout/png.py build/layout/yarnel_bias.gds doc/layout_bias.png

.. image:: layout_bias.png

The f0 DAC array fills the top of the block. It holds three column devices of
four W 0.5 L 20 gates, two unit stacks to a row, in 39 rows of units with a
dummy row at each end of its two halves and an n-tap row below, between and
above them. Row r of the pattern is the mirror image of row 40 - r, so every
bit and the diode units have their centroid on the centre of the array, and
the script checks the unit count and centroid of each bit before it draws.
Each drain net runs up a metal3 track beside each column device. PD joins its
tracks through the gate bars, and every other drain net through a metal2 bus
between the lower rows of the array, which drops beside its switch. CG5 (32 um
square) lies over the middle column.

Below the array, four device rows each have a channel of metal2 buses above
them for their gates and one below for their sources, drains and taps:

======  ================================================================
Row     Devices, left to right
======  ================================================================
logic   the boost device and the VBB diode, the replicas of M1 and M5 with
        their dummies, the servo sinks MA3 to MA6, two start-up devices,
        then the bit switches and buffers in alternating p and n segments
mirror  the core PMOS mirror with its dummies, and one half of the servo
        pair's cross-quad
servo   the servo output mirror, the start-up pull-up and the other half of
        the cross-quad, in one well with the first half
core    the NMOS core mirror and the DAC reference, interdigitated between
        two dummies, and the start-up sink
======  ================================================================

Each quarter of the servo pair (MA1 and MA2, W 60 in the schematic) is drawn
as eight fingers of W 3.75, so that the mirror and servo rows are no taller
than their other devices. R_B and R_x are one row of 38 equal res_high_po
segments right of the mirror, servo and core rows, interleaved with a dummy at
each end. The ports are metal3 trunk ends on the lower edge.

``signoff run signoff/bias.toml`` finds the extracted cell clean in Magic's
and KLayout's DRC and matched in LVS. The cell is 255.51 um wide and 89.79 um
tall, 22 956 um\ :sup:`2` as signoff measures it, within the budget of
23 000 um\ :sup:`2`. The DAC array with its taps takes the top 52 um, and the
four rows with their channels the lower 38 um.

yarnel_qdac
-----------

Operation
~~~~~~~~~

A diode of 31 units takes IQ = I_h from the bias block. The Q DAC units share
its gate, so each carries I_h / 31. The 33 fixed units and bit b (2^b units)
drive VG5Q when their bit is set and VSS otherwise. Two replicas of the
damping unit half (M1 with its gate on VCM over M5 with its gate on VG5QR),
built from the unit's pieces like those of the bias block, take that current,
so each carries I_Q = I_h (33 + code) / 62, which is 0.79 I_h at code 16.

The replica drains are VG5Q. The DAC current forces VG5Q, and with it the M5
gates, up until the replicas carry I_Q. The loop has one pole, at VG5Q. An
amplifier that held the drains at VCM would add a second high-impedance node,
and compensating it with a Miller capacitor across the replica gives a loop
that cannot be read at VG5QR. The drains therefore sit 63 mV to 164 mV above
VCM, which changes I_Q by about 0.15% at typical because the degenerated stack
has tens of megohms of output resistance. VG5QR is tied to VG5Q by the macro.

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
IQ diode and units     pfet_01v8_lvt W=0.5 L=20                     LVT keeps the IQ pin at 0.70 V or more, so
                                                                    that the IQ copy in the bias block stays
                                                                    saturated. Unit sigma about 2%, enough for
                                                                    steps of a few percent
DAC switches           pfet_01v8_lvt W=1 L=0.5
Replicas               unit half pieces                             copies of the damping unit half
=====================  ===========================================  ===========================================

The settings are ``N0Q``, ``Q_REPLICAS`` and ``QDAC_DIODE_UNITS``, with
I_uq / I_h = 1 / (``QDAC_DIODE_UNITS`` x ``Q_REPLICAS``).

Measured figures
~~~~~~~~~~~~~~~~

All figures come from ``qdac_block.sp``, which feeds the Q DAC from
``yarnel_bias`` at its reset code. The supply current is that of the Q DAC
alone and includes IQ.

===============================  =======  =======  =======  ===============================
Figure                           tt       slow     fast     Unit and note
===============================  =======  =======  =======  ===============================
I_Q at code 16                   1.634    1.124    2.316    uA
I_Q / I_h at code 16             0.790    0.783    0.795
VG5Q                             0.963    0.921    1.026    V
IQ pin voltage                   1.002    0.703    1.273    V
Supply current                   6.3      4.3      9.1      uA (budget 8 at typical)
I_Q at code 0                    1.102    0.758    1.563    uA
I_Q at code 31                   2.129    1.466    3.014    uA
Largest I_Q step                 3.03     3.03     3.03     percent, at code 0
Largest gQ step                  7.39     8.32     6.91     percent, at code 0
Smallest gQ step                 2.45     2.64     2.35     percent, at code 30
d ln gQ / d ln I_Q, code 0       2.39     2.68     2.24
d ln gQ / d ln I_Q, code 30      1.56     1.67     1.50
gQ span, code 31 / code 0        3.50     3.97     3.27
Loop DC gain, code 0             48.0     50.8     46.2     dB
Loop crossing, code 0            7.2      7.6      7.5      MHz
Phase margin, codes 0, 16, 31    85.2     84.5     85.5     degrees, least of the three
Start-up, 1 us ramp              9.2      11.5     9.3      us to 1% after the ramp
Start-up, 1 ms ramp              0        0        0        us
===============================  =======  =======  =======  ===============================

The exponent of gQ against I_Q is 1.5 to 2.7. With the gate at VCM, a larger
I_Q lowers the source of M1, so M5 sees a higher gate and a lower drain and its
conductance rises much faster than I_Q. A Q step is the gQ step times
b / (b + X), which keeps the largest Q step at 4.6% at three sigma (Mismatch,
above).

Layout
~~~~~~

``layout/yarnel_qdac.tcl`` draws the block in Magic with the kit's device
generators and explicit wires. The tables at the top of the script hold the
unit pattern, the drain tracks and buses, the x of each code slice and the
straps of the replica quad. You build the cell and its picture from the
project root::

    make build/layout/yarnel_qdac.gds
    $PYTHON_EXE layout/png.py build/layout/yarnel_qdac.gds doc/layout_qdac.png

.. image:: layout_qdac.png

The unit array fills the top 38 um of the block. It has three columns of
pfet_01v8_lvt W 0.5 L 20 gates, 21.59 um apart, and 35 rows. The 33 inner rows
follow the pattern in the script, which places the 31 diode units, the 33 fixed
units and the 2^b units of each bit b. Bit 0 is the middle unit of the centre
row, and every bit is point-symmetric about it. The fixed and the diode units
are placed the same way except for one group of three cells each next to the
centre, whose offsets from the centre add up to zero. Every group thus has its
centroid on the centre of the array. Each of the 31 full rows holds one diode
unit, 11, 9 and 11 of them in the three columns. A linear gradient across the
array then moves the diode and every bit alike, so the ratio of each bit's
current to IQ, and with it the Q step, is free of the gradient to first
order. The rows of a pair are 1.14 um apart and the pairs 2.14 um, so in the
drawn cell the centroids of the groups differ by up to 0.07 um in y. The
script does not check the pattern before it draws. LVS finds a wrong unit
count, but not a unit in the wrong place.

Rows come in pairs whose gate pads overlap, so each pair shares one IQ strap.
A row of three dummies lies above the units, and two dummies at the corners of
the lowest unit row stand over two more in the row below. The top corners of
the pattern and the middle of the bottom row are left empty, because a dummy
there would share its pad with a unit and sit on IQ. A short dummy of W 0.5 L 1
ends every row at both sides. Every dummy has its gate, source and drain on VDD.
N-tap columns run beside every column and along both edges, and VDD runs up
both edges on metal1 and across a metal1 strap under the array. Each column
has seven metal2 drain tracks left of its drain contacts, IQ nearest. They drop
to seven metal3 buses (V0_D to V4_D, VF_D and IQ) under the array, which join
the three columns.

Below the buses, six slices serve bits 4, 3, 2, 1 and 0 and the fixed units,
from left to right. A bit's slice has an NMOS row and a PMOS row for its two
inverters (W 0.42 and W 0.84, L 0.15) and its steering pair above them, one
pfet_01v8_lvt of two W 1 L 0.5 fingers about the unit drain. The first
inverter drives BN, which turns the bit onto VG5Q, and the second drives BP,
which dumps it to VSS. BN and BP reach the switch gates through metal3 risers
and metal2 straps. The fixed slice holds a single switch finger with its gate
on VSS. A metal2 strap joins the VG5Q sides of all switches, and metal3 trunks
take VSS and VG5Q down between the slices and the replicas.

The two replicas stand at the lower right as a cross-quad of two rows, in a gap
of the n-well with a ring of substrate taps around them. An M1 of two W 1 L 1
fingers stands at the lower left and another at the upper right. An M5 stack of
two W 0.6 L 2 gates in series through their middle contact stands at the lower
right and another at the upper left, so M1 and M5 share one centroid. Each
row ends in a one-finger dummy of its neighbour's size, tied to VSS. The VSS,
VG5Q and QS straps run on metal2 between the rows. VCM joins the two M1 across
the diagonal on metal3, and VG5QR joins the M5 gates around the right side on
metal2.

==========  =====  ======================================================
Port        Layer  Place
==========  =====  ======================================================
Q_4 to Q_0  met2   input gate line of each bit's slice
IQ          met3   left end of the IQ bus under the array
VCM         met3   wire across the quad's diagonal
VG5Q        met2   end of the VG5Q strap at the VG5Q trunk
VG5QR       met2   side wire right of the quad
VDD         met1   left edge, 7 um to 11 um above the bottom
VSS         met1   rail along the bottom, full width
==========  =====  ======================================================

``signoff run signoff/qdac.toml`` gives SIGNOFF PASS. The extracted cell has no
violation in Magic's full rules or in KLayout's deck, and LVS matches 134
devices and 11 ports. Its fault run, which exchanges the drain nets of bits 3
and 4 in the script, is caught by LVS. The script prints 71.40 x 57.18 um, the
extent of the cell in Magic. signoff measures the bounding box of the GDS, in
which the implant of the substrate taps reaches past both side edges, and finds
4 097 um\ :sup:`2` against the budget of 5 000 um\ :sup:`2` (row qdac_area).
The extraction adds 830 fF of wiring capacitance.

The cell testbench (``benches/qdac_cell.sp``) sinks 1.6 uA from IQ, holds VCM
at 0.95 V and closes the loop at VG5Q as the macro does. A second copy with its
replica off and its output held at the first one's VG5Q reads the DAC current
at codes 0 and 31. The figures below are from that run, on the extracted
layout.

=============================  =======  =======  =======  ===================================
Figure                         tt       slow     fast     Unit and note
=============================  =======  =======  =======  ===================================
DAC current at code 0          1.704    1.702    1.709    uA, both replicas
DAC current at code 31         3.305    3.299    3.313    uA, both replicas
Code 31 over code 0            1.9389   1.9387   1.9390   row qdac_ratio, 1.90 to 1.98
VG5Q at code 16                0.858    0.905    0.812    V
=============================  =======  =======  =======  ===================================

yarnel_buf
----------

Operation
~~~~~~~~~

Two source followers carry the bandpass outputs of the core (BPP and BPN) to
OUTP and OUTN. Each follower (MFP, MFN) is an nfet_01v8_lvt W=40 L=1 with its
drain on VDD and its body on VSS. Each output is pulled down by an nfet_01v8
W=20 L=2 sink (MSP, MSN) with its gate on VBB, the gate of the W=2 L=2 diode
in ``yarnel_bias``, so the sinks copy the diode's 1.5 I_ref at ten times its
width. The followers are low-threshold devices of W 40 so that the outputs sit
about 0.3 V above VSS with the inputs at VCM (figures under Layout). A sink then
stays saturated at the negative peak of a 200 mVpp output, which needs about
0.25 V of output common mode. The schematic adds 5 fF of estimated wiring to
each output, which LVS leaves out.

Ports
~~~~~

======  ====  ===========================================================
Port    Dir   Function
======  ====  ===========================================================
INP     in    positive input, BPP in the macro
INN     in    negative input, BPN in the macro
OUTP    out   output of the INP follower
OUTN    out   output of the INN follower
VBB     in    sink gate, from yarnel_bias
VDD     in    1.62 V to 1.98 V
VSS     in    ground
======  ====  ===========================================================

Layout
~~~~~~

``layout/yarnel_buf.tcl`` draws the block in Magic with the kit's device
generators and explicit wires. You build the cell and its picture from the
project root::

    make build/layout/yarnel_buf.gds
    $PYTHON_EXE layout/png.py build/layout/yarnel_buf.gds doc/layout_buf.png

.. image:: layout_buf.png

The followers form the upper row and the sinks the lower row. Each row is one
device of both sides, with A fingers for the P side and B fingers for the N
side. The follower row has eight W 10 L 1 fingers in the order
A B B A A B B A, four (W 40) for each side, and the sink row four W 10 L 2
fingers in the order A B B A, two (W 20) for each side. The contacts between
unlike fingers carry the common net (VDD for the followers, VSS for the
sinks), and those between like fingers and at the ends carry OUTP or OUTN, so
both sides share one diffusion and one centroid. A one-finger dummy of the
row's size stands at each end, with its gate and contacts tied to VSS.

Three metal2 straps run between the rows to the right edge, OUTN lowest, then
OUTP, then VDD. The follower drains drop to VDD, the follower sources drop to
their output, and the sink drains rise to theirs. In the follower row the pads
of adjacent like fingers are joined. The A gates rise to the INP strap on
metal1 above the pads, and the B gates meet the INN strap on metal2 over the
pads. The sink gates are joined on local interconnect below their row, and VBB
leaves on metal2. INP (metal1), INN and VBB (metal2) are at the left edge,
OUTP, OUTN and VDD (metal2) at the right edge, and VSS is the metal1 rail along
the bottom. Substrate taps run under the rail and up both sides.

``signoff run signoff/buf.toml`` gives SIGNOFF PASS. The extracted cell has no
violation in Magic's full rules or in KLayout's deck, and LVS matches 4 devices
and 7 ports once the fingers are merged and the dummies dropped. The script
prints 18.00 x 26.40 um. signoff measures 484 um\ :sup:`2` on the bounding box
of the GDS, which includes the implant of the side taps, against the budget of
1 000 um\ :sup:`2` (row buf_area). The extraction adds 38 fF of wiring
capacitance.

The block testbench (``benches/buf_block.sp``) holds both inputs at VCM, which
a replica of one unit half makes at I_h and V_R, and makes VBB from a copy of
the bias block's diode at 1.5 uA. Each output carries 0.5 pF. The testbench
reads the output common mode at the operating point and the small-signal
differential gain at 2 MHz. The replica and the diode are kit devices of the
testbench, and the buffer is the extracted layout. The figures below are from
that run.

=============================  =======  =======  =======  ===================================
Figure                         tt       slow     fast     Unit and note
=============================  =======  =======  =======  ===================================
Input common mode (VCM)        0.830    0.890    0.780    V
Output common mode             0.292    0.284    0.302    V, row buf_output_cm, 0.25 to 0.40
Differential gain at 2 MHz     0.852    0.850    0.852    row buf_gain, at least 0.8
=============================  =======  =======  =======  ===================================

Input bias resistors
--------------------

The two pin resistors of 36 kohm now lie in the input pin bias block, with its
VCMI follower and power-up timer (see the notes of the input pin bias).

Operating point
---------------

From ngspice's zero initial guess the bias and Q DAC blocks alone need from
under 40 to over 1000 Newton iterations, depending on the codes and the corner,
before and after the changes of this cut alike. Past the default limit of 100
ngspice goes on to gmin stepping. The slow nodes are VG5, the high-impedance
output of the servo, and VG5Q and IQ of the Q DAC. Held at their final values
by a nodeset they cut the count to about 75 at typical. In the whole macro,
dynamic gmin stepping often fails because the units follow every jump of VG5
and VG5Q, and with VG5 or VG5Q held by a source it completes. Every operating
point of the macro then converges by dynamic or true gmin stepping, with no
transient fallback:

==================  ===============  ===============  ===============
Corner              f0 code 0        f0 code 28       f0 code 63
==================  ===============  ===============  ===============
tt                  true, 4.1 s      dynamic, 1.4 s   dynamic, 2.1 s
slow                dynamic, 1.4 s   dynamic, 1.9 s   dynamic, 2.9 s
fast                true, 4.3 s      true, 5.3 s      true, 5.9 s
ss, -40 C, 1.98 V   true, 7.2 s      true, 5.8 s      true, 6.5 s
==================  ===============  ===============  ===============

The times are ngspice's analysis times of the operating point with the
transducer on the pins, the Q code at 21 and ``reltol=1e-4`` with KLU. With the
bias block of the previous cut the same points took 2.3 to 13.7 s.

In the macro
------------

The figures below come from the macro's AC response on the schematic (the
core's LVS netlist, without wire loads), at 27 C and 1.8 V, with the Q code at
its reset value. f0 is the vertex of a parabola through the three points
nearest the peak.

==================  ================  ================  ================
Code                tt                ss                ff
==================  ================  ================  ================
f0 code 0           1.500 MHz         \-                1.983 MHz
f0 code 27          2.035 MHz         \-                \-
f0 code 28          2.055 MHz         \-                \-
f0 code 29          2.074 MHz         \-                \-
f0 code 63          2.725 MHz         2.157 MHz         \-
==================  ================  ================  ================
