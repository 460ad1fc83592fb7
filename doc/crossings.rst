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
and the output buffer (``core_block.sp``), on their schematic netlists. Each
testbench fails by itself on a missed operating point, a loop with no unity
crossing or a known answer misread, so a deck that ran is a block that works
there. The macro's start-up and offset benches also run through ``signoff sim``
at the first two crossings, which a corner of the sign-off reaches with another
supply and temperature; those two run with every leaf block extracted, as in
the sign-off, while the results' first line ("schematic netlists") speaks of
the block decks.

What the run shows
------------------

Run of ``make crossings`` on commit 1af19a5 (results below). Every block deck
ran at every crossing. The macro's start-up record at cold_high misses: the
bias block's supply current, which includes the input pin bias, stays within
1% only 153.8 us after the ramp, against 20 us. A rerun of that record to
300 us, saving the supply current of the bias block and the boost nodes, shows
the cause: the boost ends at 156.3 us there, and in the last 30 us before it
the current rises by up to 0.8% (0.17 uA of 21.7 uA) and more at the crossing
itself, while the timer's inverter pulls RS from 1.98 V to 1.30 V and MTS
leaves triode. At the sign-off's slow corner (1.62 V) the same step stays
inside 1%. This is open and on the pending list; a smaller current in MTS, or
a gate for MTS that the mirror does not share, is the next step. At hot_low the
macro starts within 13.0 us, and its output common mode sits 7.6 mV above VCM at
cold_high and 14.5 mV below it at hot_low (no mismatch in these runs).

Figures nearest their edges, none of which has a limit of its own:

- The bias block testbench, which now holds the input pin bias, reads VCMI
  16.2 mV below VCM at ss_rc_low and 12.1 mV below at fs_cold_low, against
  37 and 34 mV before the input pin bias had its own follower.
- The same testbench settles within 1% in 31.7 us at cold_high, against 8.2 us
  before the input pin bias joined it; its record does not reach the end of
  the boost.
- The unit's load PMOS keeps 0.16 V of saturation margin at sf_cold_low and
  0.19 V at ss_rc_low, the least of all crossings.
- The bias block's loops keep at least 55 degrees of phase margin (fs_cold_low).

Results
-------

.. include:: crossings_results.rst
