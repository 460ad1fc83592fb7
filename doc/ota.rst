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
M1PA..M1NB         1 / 1     4            input devices, two in parallel per side
M5PA..M5NB         0.6 / 2   4            triode degeneration, two in series per side
ML1P..ML2N         2 / 2     4            loads, two units per output
MC1P..MC2N         2 / 2     4            cascodes, gate on VSS
MD                 2 / 2     1            CMFF diode, node A
MFP1..4, MFN1..4   2 / 1     8            M1 copies, four in series per side
MFP5..8, MFN5..8   0.6 / 4   8            M5 copies, four in series per side
MSPA..MSNB         1 / 1     4            CMFB sense pieces, two per side
MRPA..MRNB         1 / 1     4            CMFB references on VCM, two per side
MTP1..4, MTN1..4   0.6 / 15  8            CMFB tails, 60 um per side
MB, MPU            2 / 2     2            CMFB diode and its copy into node A
=================  ========  ===========  ==========================================

M1, M5 and the CMFB devices of the two halves are drawn in common centroid,
which needs at least two pieces per device. An input device is therefore two
W=1 L=1 pieces in parallel, the W=2 L=1 of the bias replica, and a degeneration
device is two 0.6/2 pieces in series. Series pieces keep the gate area of one
0.6/4 and so the capacitance of the source node, where two 0.6/8 pieces in
parallel would raise the phase lead at 2 MHz from 0.5 to 1.9 degrees. The
narrower input pieces have a higher output conductance, which lowers A_vo from
140 to 115 at tt.

The replicas of the bias and Q DAC cells are split the same way (two 1/1
pieces in parallel over two 0.6/2 pieces in series), so that they carry the
unit's current. With a replica of one 2/1 device over one 0.6/4 device, the unit
carried 3.5% less current and 4.8% less transconductance at tt. With the split
replica ``ota_block.sp`` gives 4.44 uA and 5.32 uS at tt, 4.45 uA and 4.92 uS at
slow, and 4.42 uA and 5.44 uS at fast.

The loads use L = 2 um. A longer load would need a lower current density or a
higher V_SG, and node A, which holds the gates of five units, would fall below
about 15 MHz. The cascode supplies the output resistance instead. Its gate on
VSS places XP and XN one V_SG above ground, which keeps both PMOS devices
saturated over the supply range (see the margins below).

The CMFF replicas are stacks rather than longer devices. Against the unsplit
M5, a stack of four M1 copies over four M5 copies carried 0.241 to 0.243 of a
half's current at every corner, while one 2/4 device over one 0.6/16 device
carried 0.275 to 0.289.

The CMFB sense devices are split like M1 and are plain copies of it, because a
copy scaled by L to a tenth of the current would add about 95 fF to every
output, which is ten times what the plain copy adds. The tail, a copy of M5
scaled by L, sets the pair current near a tenth of a half instead. The kit bins
stop at 20 um, and an odd count of pieces cannot be drawn in common centroid,
so the 60 um tail is four 15 um pieces in series.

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
unit current (uA)                      4.25     4.16     4.38
gm_eff per half (uS)                   5.12     4.92     5.23
alpha = d ln gm / d ln I at I_h        1.31     1.41     1.27
output conductance (nS)                44.5     40.5     47.9
A_vo                                   115      121      109
phase of Gm at 2 MHz (deg)             +0.50    +0.58    +0.45
phi_E (rad)                            -0.0088  -0.0102  -0.0079
frequency of 45 degree lag (GHz)       1.27     1.38     1.23
CMFB DC gain (dB)                      44.3     45.3     43.0
CMFB unity crossing (MHz)              2.79     2.88     2.58
CMFB phase margin (deg)                65.4     67.2     65.0
output common mode - VCM (mV)          -0.2     +3.2     -7.7
CMFF replica / half current            0.254    0.261    0.244
CMFB pair / half current               0.101    0.098    0.101
VDD - output - 50 mV (V)               0.92     0.68     1.16
load V_DS - V_DSAT (V)                 0.40     0.18     0.60
cascode V_DS - V_DSAT (V)              0.27     0.28     0.26
=====================================  =======  =======  =======

alpha is taken from the points at 95% and 105% of I_h. The transconductance
per half over the bias range is:

=========  =====  =====  =====  =====  =====  =====  =====
I / I_h    0.75   0.85   0.95   1.05   1.15   1.25   1.35
=========  =====  =====  =====  =====  =====  =====  =====
tt (uS)    3.41   4.10   4.78   5.45   6.11   6.76   7.40
slow (uS)  3.17   3.87   4.57   5.27   5.95   6.63   7.30
fast (uS)  3.54   4.22   4.89   5.56   6.21   6.85   7.48
=========  =====  =====  =====  =====  =====  =====  =====

Note these points when you use the unit:

- The transconductance at 1.65 uA is 5.12 uS at tt, not 6.28 uS, because the
  body effect of M1 (gmb1 about 6 uS) adds to the degeneration and the replica
  no longer matches the split M1 and M5. At tt a half needs about 1.94 uA for
  6.28 uS.
- The differential path leads in phase at 2 MHz, because the zero of the
  source node (gds5 over its capacitance) lies below its pole. phi_E is
  therefore negative and adds to the loss, so gL/g = 18/(8 A_vo) - 2 phi_E is
  about 0.037 at tt. The phase first lags by 45 degrees above 1.2 GHz.
- The output common mode sits within 8 mV of VCM. The stacked CMFF replica is
  built from 0.6/4 copies while M5 is now two 0.6/2 pieces, so it carries 1.4%
  more than a quarter at tt, 4.4% more at slow and 2.4% less at fast, and the
  CMFB gain divides that error down to these values.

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
tt        0.60 I_h    0.825     1.500     14.17   4.88
tt        0.80 I_h    0.894     1.500     8.98    0.91
tt        1.00 I_h    0.973     1.501     6.47    -1.95
slow      0.60 I_h    0.866     1.280     15.40   5.70
slow      0.80 I_h    0.919     1.280     9.27    1.28
slow      1.00 I_h    0.976     1.281     6.47    -1.84
fast      0.60 I_h    0.785     1.734     13.45   4.32
fast      0.80 I_h    0.868     1.734     8.81    0.64
fast      1.00 I_h    0.964     1.734     6.46    -2.06
========  ==========  ========  ========  ======  =========

The core draws 74 to 77 uA from its supply. f0 is low because the units run
at 5.12 uS instead of 6.28 uS, and the f0 DAC must bring it to 2.00 MHz (about
1.25 times I_h at tt). Q = 8 at tt lies near 0.86 I_h in GQ.

The common-mode loop of each node is broken at every sense input of that node
together, with the other node's loop closed and GQ at 0.8 I_h.

=====  ============  ===========  ============  =======================
Node   Corner        DC gain dB   unity (MHz)   phase margin (deg)
=====  ============  ===========  ============  =======================
BP     tt            44.4         2.57          67.1
BP     slow          43.2         2.40          70.9
BP     fast          43.6         2.65          64.2
LP     tt            44.2         2.17          71.2
LP     slow          46.7         2.00          74.4
LP     fast          43.0         2.26          68.5
=====  ============  ===========  ============  =======================

The transient ramps the core supply from zero in 1 us with the bias already
up, then applies a 10 mV, 200 ns differential pulse at 15 us. The common mode
settles 0.1 mV below VCM at tt, 3.2 mV above at slow and 7.6 mV below at fast,
and stays within 0.1 nV peak to peak from 30 to 40 us. The ringing at BP falls
from 4.2 to 4.6 mV peak to peak (16 to 18 us) to below 0.4 uV (38 to 40 us).

Layout
------

``layout/yarnel_ota.tcl`` draws the unit in Magic with the kit's device
generator and explicit wires, and writes ``build/layout/yarnel_ota.mag`` and
``build/layout/yarnel_ota.gds``. Build it from the project root::

    make build/layout/yarnel_ota.gds
    $PYTHON_EXE layout/png.py build/layout/yarnel_ota.gds doc/layout_ota.png

.. image:: layout_ota.png

The cell is 44.0 um wide and 32.0 um tall, with its origin at the lower left.
VSS and VDD are met1 rails 0.6 um wide along the bottom and top edges, over the
full width, so units placed side by side join their rails. The n-well, the
substrate taps and two VSS straps on met2 beside the side edges lie inside the
cell. Each signal port is a metal4 segment 0.4 um wide that covers only the
stacked vias (via1 to via3) where its net rises from metal1. The core runs its
own metal4 trunks over the cell to join the units of a column, so a port
needs no full-height strip.

====  =============  ====================================
Port  x centre (um)  Vias at y (um)
====  =============  ====================================
INP   6.0            9.15
VCM   10.0           20.7
SENP  14.2           19.6
OUTP  14.9           5.45, 28.6
VG5   19.55          2.625, and 14.475 to 19.175 (tails)
OUTN  24.2           6.95, 26.25
SENN  24.9           20.2
INN   28.97          8.3, 10.5
====  =============  ====================================

The P ports lie left of VG5 and the N ports right of it. Each sense port sits
0.3 um from its own output, and every other pair of ports is at least 3.5 um
apart, so that the trunks above them couple little to each other or to the
other side of a node. The INN copies of M1 take their gate pads on top, and
INN runs on metal2 1.08 um clear of the long INP track, so that no INN wire lies
within 1 um of INP. The input pieces PA and PB reach it through short drops
that cross the track (PB through its own via stack under the port). The OUTP
track over the loads is 18 um of metal1 under the VDD risers and lies 1.35 um
above the XP track. On metal3 it cost more (see the failure notes).

Every matched group is placed so that the centroids of its two halves
coincide, with a dummy at each end of the row. Where a half has two pieces,
they face opposite ways. The dummies have gate, source and drain on a rail, so
LVS drops them.

=====================  ===================================================
Group                  Pattern, left to right
=====================  ===================================================
input pieces           M1PA M1NA M1NB M1PB
M5 pieces              M5PA M5NA M5NB M5PB
loads and cascodes     MC1P ML1P ML1N MC1N MC2N ML2N ML2P MC2P, one strip
M1 copies              MFP1-2, MFN1-4, MFP3-4
M5 copies              MFP7-8, MFN5-8, MFP5-6
CMFB pairs             MSPA MRPA MRNA MSNA MSNB MRNB MRPB MSPB, one strip
CMFB tails             rows MTP1-2, MTN1-2, MTN3-4, MTP3-4 from the top
=====================  ===================================================

The rows run from the M5 copies along the VSS rail, through the M5 pieces, the
input pieces, the M1 copies, the tails and the CMFB pairs, to the PMOS row
under the VDD rail. The input pieces sit right above the M5 pieces, so SP and
SN rise on short met2 straps. MB, MPU and MD share the PMOS row with the loads.

With a configuration of kind analog that lists ``yarnel_ota`` with
``build/layout/yarnel_ota.gds`` and the LVS netlist
``build/lvs/yarnel_ota.spice``, ``signoff run ... --only drc,lvs`` reports no
DRC error in Magic's full rules or in the kit's KLayout deck, and an LVS match
of the 51 transistors, with the 22 dummies dropped. Four units abutted as
normal, normal, mirrored and normal show no error in Magic's full rules.

The figures below come from ``ota_block.sp`` on the netlist that
``signoff extract`` writes for the unit alone, with the four probes of device
currents and saturation left out because extraction renumbers the devices.

=====================================  =======  =======  =======
Figure, extracted layout               tt       slow     fast
=====================================  =======  =======  =======
unit current (uA)                      4.27     4.18     4.40
gm_eff per half (uS)                   5.15     4.95     5.26
A_vo                                   115      121      109
phase of Gm at 2 MHz (deg)             +0.62    +0.72    +0.56
CMFB phase margin (deg)                64.6     66.5     64.1
output common mode - VCM (mV)          -0.8     +2.7     -8.3
=====================================  =======  =======  =======

The phase lead grows by 0.11 to 0.14 degrees over the schematic, because SP
and SN carry 4.0 and 3.5 fF of wiring instead of the estimated 2 fF, and SP1
and SN1, between the M5 pieces, carry 3.2 and 1.7 fF. Node A carries 14.9 fF
instead of 5 fF. OUTP with SENP carries 4.4 fF more wiring than OUTN with
SENN, because the P pieces lie outside the N pieces in every pattern. The
core crosses half of its G1 and G2 units, which cancels this difference on
the filter nodes.

In the macro
------------

In the whole macro the common-mode loop of each node is opened with every sense
input of that node together, at f0 codes 0, 28 and 63, by the stability bench
(``benches/stability.sp``) on the extracted core. Its margins are in the results
table of the README.

Simulator notes
---------------

- The operating point of a cascoded unit needs gmin stepping. A sense node
  that reaches its output only through an inductor stalls it, so each
  break-open inductor has 1 milliohm in series.
- The core testbench feeds the core from DC sources set to the replica
  voltages, because the servo gain makes the transient timestep collapse.
- The core transient runs with ``reltol=3e-3``, because at -40 C the default
  tolerance holds the step near 1 ps.

Not covered here
----------------

The unit offset under mismatch has not been simulated with these testbenches.
The macro's offset row covers it over 30 seeds on the extracted core, and the
crossings of the ranges are in ``doc/crossings.rst``.
