Crossings of the ranges
=======================

The corners of the sign-off run take the slow process cold at the low supply and
the fast process hot at the high supply. The specification's ranges also allow
the other crossings, so each block's own testbench is run once at each of them,
outside CI, by::

    make crossings

which writes ``doc/crossings_results.rst``. The crossings are:

==============  =======  ========  ======  ======  ============================================
Name            Process  R and C   Temp    Supply  Why
==============  =======  ========  ======  ======  ============================================
cold_high       ss       high      -40 C   1.98 V  slow and cold at the high supply (start-up)
hot_low         ff       low       85 C    1.62 V  fast and hot at the low supply (headroom)
ss_rc_low       ss       low       -40 C   1.62 V  slow transistors against low passives
ff_rc_high      ff       high      85 C    1.98 V  fast transistors against high passives
sf_cold_low     sf       nom       -40 C   1.62 V  the unit's common-mode headroom
fs_cold_low     fs       nom       -40 C   1.62 V  the unit's common-mode headroom
==============  =======  ========  ======  ======  ============================================

The blocks are the unit (``benches/ota_block.sp``), the bias block
(``bias_block.sp``), the Q DAC (``qdac_block.sp``) and the core with ideal bias
(``core_block.sp``), on their schematic netlists. Each testbench fails by itself
on a missed operating point, a loop with no unity crossing or a known answer
misread, so a deck that ran is a block that works there. The macro's start-up and
offset benches also run through ``signoff sim`` at the first two crossings, which
a corner of the sign-off reaches with another supply and temperature; those two
run with the core extracted, as in the sign-off, while the results' first line
("schematic netlists") speaks of the block decks.

What the run shows
------------------

Run of ``make crossings`` on commit a592788 (results below). Every deck ran at
every crossing, and no block missed a figure that its testbench judges, so no
crossing became a row of the sign-off. The macro starts within 8.1 us at
cold_high and 12.3 us at hot_low (at most 20 us), and its output common mode
sits 7.6 mV above and 14.5 mV below VCM there (no mismatch in these runs).

Figures nearest their edges, none of which has a limit of its own:

- VCMI sits 37 mV below VCM at ss_rc_low and 34 mV at fs_cold_low, from the
  slow PMOS MPV2 of the bias block (see the bias block notes). Gin then carries
  less current than the other units, which lowers the filter's gain and moves
  neither f0 nor Q; no row of the specification limits that gain.
- The unit's load PMOS keeps 0.16 V of saturation margin at sf_cold_low and
  0.19 V at ss_rc_low, the least of all crossings.
- The bias block's loops keep at least 55 degrees of phase margin (fs_cold_low).

Results
-------

.. include:: crossings_results.rst
