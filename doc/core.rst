yarnel_core biquad core
=======================

``yarnel_core`` is the two-integrator loop of the filter. It holds the 18
transconductor units (Gin, GQ, eight of G1 and eight of G2) and 16 MIM units of
1 pF (``cap_mim_m3_1``, 22.2 um square), four on each side of the BP and LP
nodes with the top plate on the node. The netlist is ``spice/yarnel_core.spice``.
The CMFB sense inputs of the units on each node come out on ports of their own
(SBPP, SBPN, SLPP, SLPN), and the macro ties them to BP and LP.

Units 4 to 7 of G1 and of G2 are crossed at input, output and sense. A unit
with both pairs crossed has the same transfer, and each side of BP and LP then
takes the P pins of half the units and the N pins of the other half. A
difference between the wiring of the P and N halves of the unit therefore
cancels on LP and on the G1 and G2 pins of BP. Gin and GQ are not crossed, so
BPP holds five INP pins and four INN pins, and the residue shows in
``bp_balance`` (about -7 fF).

Layout
------

The layout is drawn by ``layout/yarnel_core.tcl``, which places the unit cell
``yarnel_ota`` and the kit's MIM generator cell and wires them with explicit
paint. It reads the pins and rails of the unit from
``build/layout/yarnel_ota.mag``, so the unit can move its pins without a
change here. You build both cells with::

    make layout

which writes ``build/layout/yarnel_core.gds`` and ``build/layout/yarnel_core.mag``
and prints the size of the core and its DRC count in Magic's full rules.

.. image:: layout_core.png

Floorplan
~~~~~~~~~

The core is 272.4 um wide and 211.0 um tall (57 476 um\ :sup:`2`). The units
(44 x 32 um) are placed in four rows, 2 um apart, with the bus channel and
the capacitor array above the top row:

=====  ==========================================================
Row    Units, left to right
=====  ==========================================================
3      xgin, xg1_3, xg1_7, xg2_3, xg2_7, xgq
2      xg1_2, xg1_6, xg2_2, xg2_6
1      xg1_1, xg1_5, xg2_1, xg2_5
0      xg1_0, xg1_4, xg2_0, xg2_4
=====  ==========================================================

Each of the four middle columns holds one stage, and the second G1 column and
the second G2 column hold the crossed units. Every pin of the unit is a short
metal4 segment over its own vias. For each pin of a column, a metal4 trunk
0.4 um wide runs from the pin of the lowest unit, over every unit above it,
into the channel above the top row, where a via3 lands it on its bus. The
trunks keep the spacing of the unit's pins, so no two trunks of different
nets are closer than 3.5 um except a sense trunk, which runs beside its own
output. The trunks of xgin and xgq start at their own pins.

The buses are metal3, 0.4 um wide, and lie in the channel in groups, listed
here from the array side down:

=====  ==========================================
Group  Buses
=====  ==========================================
1      SBPP, BPP
2      VCM
3      BPN, SBPN
4      VSS shield
5      SLPN, LPN
6      VG5
7      LPP, SLPP
8      VSS shield
9      INP (left) and VG5Q (right) on one track
10     INN
=====  ==========================================

Buses of one group are 0.3 um apart and groups are 2 um apart. A sense bus
runs beside its own node, which the macro ties to it, so their coupling does
not load the node. VCM and VG5 separate the two sides of BP and of LP, which
would otherwise couple twice over in the differential mode. The VSS plates of
the capacitor array face SBPP across one group gap, and the two VSS shields
face SBPN and SLPP across the same gap, so each side of BP and LP sees VSS on
its outer edge and a bias bus on its inner edge. Without the shields BPN faced
LPN, and the balance of BP then held only while LP stood still, as it does in
the node capacitance bench. Each P bus has the same length as its N bus, and
each shield lands on both VSS straps.

The met1 rails of every row run out to four met2 straps, VDD inside and VSS
outside on each side. A met3 frame along the top of the capacitor array joins
all bottom plates and lands on the VSS straps.

Every port is labelled in the top cell: the signal ports on the left end of
their met3 bus, VDD and VSS on the left straps.

Capacitor array
~~~~~~~~~~~~~~~

The 16 MIM units form two rows of eight above the bus channel:

======  =====  =====  =====  =====  =====  =====  =====  =====
Row     c0     c1     c2     c3     c4     c5     c6     c7
======  =====  =====  =====  =====  =====  =====  =====  =====
upper   BPN    LPN    LPP    BPP    BPN    LPN    LPP    BPP
lower   BPP    LPP    LPN    BPN    BPP    LPP    LPN    BPN
======  =====  =====  =====  =====  =====  =====  =====  =====

Every node side has two units in each row, and all four sides share the
centroid of the array. Column c is the mirror image of column 7 - c with P
and N exchanged, so the two sides of a node have the same corners (BP holds
the four corners, two on each side), the same neighbours and mirror-image
wiring.

The columns stand in pairs around a 5.8 um channel, with the even column of
each pair mirrored so that both top contacts face the channel. A lower unit
drops a met4 trunk straight from its top contact to its bus. An upper unit
steps into the channel and runs down beside the unit below it. The trunks are
0.4 um wide and at least 2 um apart, and each lands on its bus with a via3.

The array sits 6.7 um right of the centre of the core. There no capacitor
trunk comes within 0.5 um of a unit trunk of another net that rises past its
bus, which the script checks before it writes the cell.

Note that the top plate is contacted along one edge only (``ccov +5`` in the
generator). Magic counts met4 over met3 as wiring capacitance even across the
MIM, which puts about 40 fF per unit on the node with a full top contact.

Checks
~~~~~~

The configuration ``signoff/core.toml`` (kind analog) holds the core alone,
with the corners of ``signoff/yarnel.limits.toml``. The LVS schematic is
``build/lvs/yarnel_core.spice`` from ``make lvs-netlists``. The results below
come from ``signoff run signoff/core.toml``:

======  ======  ==============================================================
Check   Result  What it covers
======  ======  ==============================================================
drc     pass    Magic's full rules and the kit's KLayout deck, no errors
lvs     pass    the flattened core against ``build/lvs/yarnel_core.spice``
pex     pass    extracted netlist with capacitance (``parasitics = "c"``)
faults  pass    ``tests/faults/g1_vg5_on_vg5q.patch``, caught by lvs
spec    open    ``node_parasitic`` is missed and listed in ``signoff/pending``;
                ``bp_balance`` and ``lp_balance`` (within 10 fF) are met
======  ======  ==============================================================

The planted fault lands the VG5 trunk of the first G1 column on the VG5Q bus.
Because the trunk serves the whole column, the M5 gates of xg1_0 to xg1_3
move to VG5Q, and the lvs check reports 80 gates moved from VG5 to VG5Q.

Node capacitance
~~~~~~~~~~~~~~~~

The testbench ``benches/core_cap.sp`` biases the core from an ideal replica as
the unit testbench does, holds BPP, BPN, LPP and LPN at a buffered copy of VCM
through voltage sources and ties each sense port to its node. It drives one
node at a time differentially at 2 MHz and takes -Im(I)/(2 pi f) of each
side, less the same reading of four stand-alone MIM units in the same run.
The drive is differential because half of a single-sided drive is common
mode, and the CMFB of every unit that senses the node answers it with a
lagging current (on the schematic, BPP then read about -460 fF). VCM is held
at AC ground for the same reason. The bench stops with exit status 1 before it
prints a figure when the replica misses its operating point, a measure fails
or the reference does not read about 4 pF.

You run it on the extracted core or on the schematic with::

    signoff sim signoff/core.toml core_cap --corner tt
    signoff sim signoff/core.toml core_cap --schematic

Capacitance of each node side beyond its four MIM units, in fF:

==================  ======  ======  ======  ======  =====  =====
Netlist, corner     BPP     BPN     LPP     LPN     BP     LP
                                                    diff   diff
==================  ======  ======  ======  ======  =====  =====
schematic, tt       288.7   288.7   248.4   248.4   0.0    0.0
schematic, slow     289.1   289.1   248.1   248.1   0.0    0.0
schematic, fast     291.3   291.3   251.0   251.0   0.0    0.0
extracted, tt       564.3   571.9   477.7   477.7   -7.6   0.1
extracted, slow     565.2   573.3   477.9   477.8   -8.1   0.1
extracted, fast     565.9   572.8   479.4   479.4   -7.0   0.1
==================  ======  ======  ======  ======  =====  =====

The schematic rows come from ``signoff sim signoff/core.toml core_cap
--schematic --corner`` at each corner (the LVS netlist, without the
``Cwire`` estimates) and the extracted rows from ``signoff run
signoff/core.toml``. The row ``node_parasitic`` (at most 300 fF, the plan's
budget) is therefore missed by 273 fF on the extracted core. The drawn devices
alone exceed it: the review of the signed-off macro extracted the drawn core
with its wiring capacitors removed and read 302.2 and 304.3 fF on the BP
sides and 259.5 fF on LP, against 289 and 248 fF on the schematic, and the MIM
cell adds 5.3 fF of its own per unit. With every change found, the floor of
this unit is about 350 fF, so the row carries ``out_of_reach`` with its three
recorded attempts (see the failure notes) and stays open. The two sides of
each node agree within 9 fF at every corner.

The wiring adds 262 to 264 fF to a BP side and about 218 fF to an LP side
beyond the drawn devices. Summing the extracted coupling
capacitors of each side, with every other net held still, in the run of the
third attempt splits the wiring as follows:

=====================================================  ======  ======
Part, fF per side                                       BP      LP
=====================================================  ======  ======
wiring inside the 18 units, pins cut to their vias     175     147
trunks, buses and capacitor wiring of the core         110      91
=====================================================  ======  ======

The unit part is the sum of the unit's own extraction over the 18 instances.
Its largest items are the metal1 runs that the common-centroid patterns need
inside the unit (INP across the CMFF copies at both ends, OUTP across the
input pieces and the loads) and the source and drain tracks beside them. The
core part is mostly the trunks, 1.1 mm of metal4 on each BP side (with its
sense trunks) and 0.8 mm on each LP side.
