yarnel_ota transconductor unit
==============================

Design
------

``yarnel_ota`` is the one transconductor from which every stage of the biquad
core is built. It is a fully balanced, fully symmetric pseudo-differential OTA
with common-mode feed-forward (CMFF) and common-mode feedback (CMFB), after the
"(CMFF + CMFB) OTA" section of *Operational Transconductance-C (OTA-C) and
Current-Mode Filter Structures and Practical Issues*.

Each half is an NMOS input device M1 whose source is degenerated to VSS by the
triode device M5 on VG5, so gm_eff = gm1/(1 + gm1/gds5) to first order. The
output is the drain of M1, and the source of M1 is the only internal node of
the differential path. Each output is loaded by two PMOS units and a PMOS
cascode whose gate is tied to VSS. Both loads take their gate from node A,
which carries common mode only.

Node A is the diode MD. The CMFF feeds it from two replicas, one on INP and one
on INN, each made of four copies of M1 in series over four copies of M5 in
series. Each replica carries a quarter of a half's current, so MD carries half
of it and each two-unit load copies the common-mode current of its own half.
The input common mode cancels without any loop.

The CMFB is two source-coupled pairs, each comparing one sense input (SENP or
SENN) with VCM over a tail made of an M5 copy 60 um long. The sense halves feed
the diode B, which MPU copies 1:1 into node A. The reference halves pull from
node A directly. When the output common mode equals VCM both halves carry the
same current, so the push and the pull cancel by construction. A rise of the
output common mode raises the push and lowers the pull, V_A rises, and the
loads give less current, which is the negative sign. Because each pair is odd
about its balance point, a differential swing on the outputs adds no
common-mode error.

The core ties SENP and SENN to OUTP and OUTN. They are separate pins so that
the stability testbench can break the common-mode loop of every unit on one
node at once.

Ports
-----

========  ======  =====================================================
Port      Dir     Function
========  ======  =====================================================
INP, INN  in      differential input, common mode VCM
OUTP      out     drain of the INN half, current out rises with INP - INN
OUTN      out     drain of the INP half
SENP      in      CMFB sense of OUTP (tied to OUTP in the core)
SENN      in      CMFB sense of OUTN (tied to OUTN in the core)
VCM       in      CMFB reference, gates only
VG5       in      gate of every M5 and of every M5 copy
VDD, VSS  supply  1.62 to 1.98 V
========  ======  =====================================================

Devices
-------

Every device is ``nfet_01v8`` or ``pfet_01v8`` with the kit symbol's junction
areas. The schematic gives the reason for each size in the device's
``comment`` attribute.

=================  ========  ===========  ==========================================
Devices            W / L um  Count        Role
=================  ========  ===========  ==========================================
M1P, M1N           2 / 1     2            input devices, fixed by the bias replica
M5P, M5N           0.6 / 4   2            triode degeneration, fixed by the replica
ML1P..ML2N         2 / 2     4            loads, two units per output
MC1P..MC2N         2 / 2     4            cascodes, gate on VSS
MD                 2 / 2     1            CMFF diode, node A
MFP1..4, MFN1..4   2 / 1     8            M1 copies, four in series per side
MFP5..8, MFN5..8   0.6 / 4   8            M5 copies, four in series per side
MSP, MSN           2 / 1     2            CMFB sense devices
MRP, MRN           2 / 1     2            CMFB references on VCM
MTP1..3, MTN1..3   0.6 / 20  6            CMFB tails, 60 um per side
MB, MPU            2 / 2     2            CMFB diode and its copy into node A
=================  ========  ===========  ==========================================

The loads use L = 2 um. A longer load would need a lower current density or a
higher V_SG, and node A, which holds the gates of five units, would fall below
about 15 MHz. The cascode supplies the output resistance instead. Its gate on
VSS places XP and XN one V_SG above ground, which keeps both PMOS devices
saturated over the supply range (see the margins below).

The CMFF replicas are stacks rather than longer devices. A stack of four M1
copies over four M5 copies carries 0.241 to 0.243 of a half's current at every
corner, while one 2/4 device over one 0.6/16 device carries 0.275 to 0.289.

The CMFB sense devices are plain copies of M1 because a copy scaled by L to a
tenth of the current would add about 95 fF to every output, which is ten times
what the plain copy adds. The tail, a copy of M5 scaled by L, sets the pair
current near a tenth of a half instead. The kit bins stop at 20 um, so the
60 um tail is three 20 um devices in series.

Estimated wire loads are ``capa.sym`` capacitors with ``lvs_ignore=open``. The
SPICE netlist keeps them and the LVS netlist (``lvs_netlist`` and
``lvs_ignore`` set) drops them.

=====  =====  ==========================================
Net    C      Reason
=====  =====  ==========================================
A      5 fF   five gates and five drains across the cell
B      3 fF   two gates and three drains
XP/XN  2 fF   load to cascode strap
SP/SN  2 fF   M1 to M5 strap
TP/TN  2 fF   pair sources to the tail
FP/FN  1 fF   joint of the two stacks
=====  =====  ==========================================

The nodes inside the series stacks are shared diffusion with no wire, so they
carry only their junction areas.

Testbenches
-----------

Two ngspice testbenches exercise the unit and the core. Each feeds VCM, VG5 and
VG5Q from an ideal replica of its own: an M1 copy on I_h = 1.65 uA whose source
is held at V_R = 0.15 V, and a B-source servo on VG5 that nulls the current the
holding source absorbs. Every figure is printed as ``name = value``. Each deck
also measures a known-answer circuit with the same commands (a 5 uS
transconductor behind a 300 MHz pole, a 2.000 MHz bandpass with Q = 8, and a
two-pole loop with a 60.66 degree margin), and stops with exit status 1 when a
measure fails, a loop has no unity crossing, a replica misses its operating
point or a known answer is misread.

Build the unit netlist first, then run a deck from ``benches``::

    make build/xschem/yarnel_ota.spice
    cd benches && ngspice -b ota_block.sp
    cd benches && ngspice -b core_block.sp

The decks run at tt (1.8 V, 27 C). For slow (ss, 1.62 V, -40 C, high R and C)
and fast (ff, 1.98 V, 85 C, low R and C) you replace the three corner lines and
make the includes absolute, for example for the core at slow::

    cd benches
    lib='$PDK_ROOT/sky130A/libs.tech/combined/continuous'
    sed -e "s|^\.include \.\./|.include $PWD/../|" \
        -e "s|sky130.lib.spice tt\$|sky130.lib.spice ss\n.include $lib/parameters_cap_high.spice\n.include $lib/parameters_res_high.spice|" \
        -e 's/^\.temp 27$/.temp -40/' -e 's/^\.param vdd=1\.8$/.param vdd=1.62/' \
        core_block.sp > /tmp/core_block_slow.sp
    ngspice -b /tmp/core_block_slow.sp

The fast copy uses ``ff``, ``parameters_cap_low``, ``parameters_res_low``,
``.temp 85`` and ``vdd=1.98``. ``ota_block.sp`` takes about 5 s per corner and
``core_block.sp`` about 2 to 2.5 minutes.

Unit results
------------

All figures below come from ``benches/ota_block.sp`` on the schematic netlist,
at I_h = 1.65 uA. The CMFB loop is that of one unit alone, broken at SENP and
SENN together, with 0.4 pF on each output (its share of a 4 pF node).

=====================================  =======  =======  =======
Figure                                 tt       slow     fast
=====================================  =======  =======  =======
VCM (V)                                0.830    0.890    0.780
VG5 (V)                                0.974    0.977    0.966
unit current (uA)                      4.40     4.39     4.41
gm_eff per half (uS)                   5.37     4.94     5.52
alpha = d ln gm / d ln I at I_h        1.23     1.39     1.16
output conductance (nS)                38.4     33.4     42.4
A_vo                                   140      148      130
phase of Gm at 2 MHz (deg)             +0.52    +0.64    +0.45
phi_E (rad)                            -0.0090  -0.0112  -0.0079
frequency of 45 degree lag (GHz)       1.54     1.71     1.43
CMFB DC gain (dB)                      45.6     47.4     44.0
CMFB unity crossing (MHz)              2.78     2.96     2.55
CMFB phase margin (deg)                64.1     64.7     64.7
output common mode - VCM (mV)          -10.2    -11.3    -10.2
CMFF replica / half current            0.242    0.243    0.241
CMFB pair / half current               0.096    0.092    0.100
VDD - output - 50 mV (V)               0.93     0.69     1.16
load V_DS - V_DSAT (V)                 0.39     0.18     0.60
cascode V_DS - V_DSAT (V)              0.28     0.30     0.27
=====================================  =======  =======  =======

alpha is taken from the points at 95% and 105% of I_h. The transconductance
per half over the bias range is:

=========  =====  =====  =====  =====  =====  =====  =====
I / I_h    0.75   0.85   0.95   1.05   1.15   1.25   1.35
=========  =====  =====  =====  =====  =====  =====  =====
tt (uS)    3.71   4.38   5.04   5.70   6.36   7.01   7.65
slow (uS)  3.23   3.91   4.60   5.29   5.97   6.65   7.33
fast (uS)  3.90   4.56   5.20   5.84   6.48   7.11   7.73
=========  =====  =====  =====  =====  =====  =====  =====

Note these points when you use the unit:

- The transconductance at 1.65 uA is 5.37 uS at tt, not 6.28 uS, because the
  body effect of M1 (gmb1 about 6 uS) adds to the degeneration. At tt a half
  needs about 1.88 uA for 6.28 uS.
- The differential path leads in phase at 2 MHz, because the zero of the
  source node (gds5 over its capacitance) lies below its pole. phi_E is
  therefore negative and adds to the loss, so gL/g = 18/(8 A_vo) - 2 phi_E is
  about 0.034 at tt. The phase first lags by 45 degrees above 1.4 GHz.
- The output common mode sits 10 to 11 mV below VCM. The stacked CMFF replica
  carries 3.3% less than a quarter, and the CMFB gain divides that error down
  to this value.

Core results
------------

``spice/yarnel_core.spice`` holds the 18 units (Gin, GQ, eight of G1, eight of
G2) and four times four 1 pF ``cap_mim_m3_1`` (22.2 um square) per node side,
top plate on the node. Wire loads named ``Cwire_*`` sit on BP, LP, the sense
nets, the inputs and the bias nets. All figures come from
``benches/core_block.sp``, with 50 fF on each BP output for the follower gates,
I_h = 1.65 uA for every unit and GQ biased by its own replica at a fraction of
I_h.

========  ==========  ========  ========  ======  =========
Corner    GQ current  VG5Q (V)  f0 (MHz)  Q       peak (dB)
========  ==========  ========  ========  ======  =========
tt        0.60 I_h    0.825     1.604     13.28   4.14
tt        0.80 I_h    0.894     1.604     8.89    0.65
tt        1.00 I_h    0.973     1.604     6.60    -1.93
slow      0.60 I_h    0.866     1.351     14.37   4.68
slow      0.80 I_h    0.919     1.351     9.16    0.75
slow      1.00 I_h    0.976     1.351     6.58    -2.13
fast      0.60 I_h    0.785     1.833     12.65   3.78
fast      0.80 I_h    0.868     1.833     8.73    0.55
fast      1.00 I_h    0.964     1.833     6.59    -1.90
========  ==========  ========  ========  ======  =========

The core draws 76 uA from its supply at every corner. f0 is low because the
units run at 5.37 uS instead of 6.28 uS, and the f0 DAC must bring it to
2.00 MHz (about 1.2 times I_h at tt). Q = 8 at tt lies a little above 0.8 I_h
in GQ.

The common-mode loop of each node is broken at every sense input of that node
together, with the other node's loop closed and GQ at 0.8 I_h.

=====  ============  ===========  ============  =======================
Node   Corner        DC gain dB   unity (MHz)   phase margin (deg)
=====  ============  ===========  ============  =======================
BP     tt            41.8         2.57          65.7
BP     slow          44.1         2.48          68.4
BP     fast          40.0         2.63          63.7
LP     tt            47.3         2.18          69.6
LP     slow          49.1         2.09          72.0
LP     fast          46.0         2.24          67.8
=====  ============  ===========  ============  =======================

The transient ramps the core supply from zero in 1 us with the bias already
up, then applies a 10 mV, 200 ns differential pulse at 15 us. At every corner
the common mode settles 10 to 11 mV below VCM and stays within 0.1 nV peak to
peak from 30 to 40 us, and the ringing at BP falls from 4.1 to 4.6 mV peak to
peak (16 to 18 us) to below 0.2 uV (38 to 40 us).

In the macro
------------

In the whole macro the common-mode loop of each node, opened with every sense
input of that node together, has 57 to 73 degrees of margin, and the two servo
loops have 87 degrees or more. These figures come from the stability bench of
the sign-off run in a clean clone of commit 25d192c, not from the block
testbenches above.

Simulator notes
---------------

- The operating point of a cascoded unit needs gmin stepping. A sense node
  that reaches its output only through an inductor stalls it, so each
  break-open inductor has 1 ohm in series.
- The core testbench feeds the core from DC sources set to the replica
  voltages, because the servo gain makes the transient timestep collapse.
- The core transient runs with ``reltol=3e-3``, because at -40 C the default
  tolerance holds the step near 1 ps.

Not covered here
----------------

The unit offset under mismatch, the corner crossings of the specification,
and any extracted layout have not been simulated with these testbenches.
