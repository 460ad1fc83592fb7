Transconductor unit
===================

``yarnel_ota`` is the one transconductor of the filter, a fully-balanced,
fully-symmetric pseudo-differential OTA with common-mode feed-forward and
common-mode feedback. Each half is an input device M1 (nfet_01v8 2/1) whose
source is degenerated to VSS by a triode device M5 (nfet_01v8 0.6/4, gate VG5).
The output is the drain of M1, so the differential path holds M1 and M5 only.
The PMOS loads on the outputs take their gate from node A, which carries common
mode only. The CMFF is a pair of quarter replicas of M1 and M5 (four of each in
series) on the two inputs, which draw their current through the diode on node A,
so the loads copy the input devices' common-mode current. The CMFB is a pair of
source-coupled pairs with triode tails. The sense side (SENP, SENN) feeds a
second diode B that is mirrored into node A, and the reference side on VCM draws
from node A, so the correction is zero when the output common mode equals VCM.
The reason for each size is written beside the device in the schematic.

Pins
----

=========  ======  ==============================================================
Pin        Dir     Function
=========  ======  ==============================================================
INP, INN   in      differential input, common mode VCM
OUTP, OUTN out     output current (OUTP is the drain of the M1 on INN)
SENP, SENN in      CMFB sense inputs, tied to OUTP and OUTN by the core
VCM        in      CMFB reference, gates only
VG5        in      gate of every degeneration device
VDD, VSS   supply  1.62 to 1.98 V
=========  ======  ==============================================================

SENP and SENN are pins only so that the stability bench can open the
common-mode loop of every unit on one node together.

Measured figures
----------------

The figures come from ``benches/ota_block.sp`` on the schematic, run with plain
ngspice outside CI at each corner (the ``.lib`` section, ``.temp`` and ``vdd``
of the deck set to the corner). The deck biases the unit from an ideal replica
with its source held at 0.15 V.

==================================  =========  =========  =========
Figure                              tt         slow       fast
==================================  =========  =========  =========
VCM (V)                             0.830      0.890      0.780
unit current, both halves (uA)      4.40       4.39       4.41
gm_eff per half (uS)                5.37       4.94       5.52
alpha = d ln gm / d ln I            1.23       1.39       1.16
A_vo of one unit                    140        150        129
excess phase at 2 MHz (deg)         0.52       0.64       0.45
frequency of 45 deg lag (GHz)       1.5        1.7        1.4
CMFB loop of one unit, DC (dB)      45.6       47.5       43.9
CMFB unity crossing (MHz)           2.78       2.97       2.55
CMFB phase margin (deg)             64.1       64.7       64.7
==================================  =========  =========  =========

The excess phase is a small lead rather than a lag, because the only internal
node of the differential path is the source of M1, whose pole lies above 1 GHz.
The gm of a half at 1.65 uA is below the 6.28 uS of the plan, so the f0 DAC
carries about 6% more current than planned to reach 2.00 MHz (see the bias
notes). In the whole macro the common-mode loop of each node, opened with every
sense input of that node together, has 57 to 73 degrees of margin (stability
bench, signoff run in a clean clone of commit 25d192c), and the two servo
loops have 87 degrees or more.
