.. ==============================================================================
.. crossings.rst  Runs at corner crossings outside the locked corners
.. ==============================================================================

=======================
KALSA corner crossings
=======================

The supply and temperature ranges allow process, supply and temperature
combinations that no locked corner holds. The crossings below were run once,
outside CI, with ``signoff sim`` on the schematic. Each names the bench and the
command options, and gives the figure printed.

1. Level-shifter contention
===========================

The level shifter's weakest pull-down faces its strongest pull-up at fs, 0 C,
VDDA 1.32 V and VDDS 1.89 V. The shifter bench and the column read and write
benches were run there with ``--corner fs --at temp=0 --at vdds=1.89``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Bench
     - Figure
     - Crossing
     - Locked fs corner
   * - lshift
     - SAE to SAEH delay, rise / fall
     - 112 / 178 ps
     - not run
   * - read
     - access_ns, split_mv, sense_ns
     - 2.31 ns, 1306 mV, 0.47 ns
     - 2.33 ns, 1311 mV, 0.46 ns
   * - write
     - write_ns
     - 0.24 ns
     - 0.29 ns

The shifter switches at the crossing, and the read completes with the same
access time as at the locked corner.

2. Read stability hot
=====================

Read stability is worst with fast NMOS at the hot end, so the read-SNM bench
was run at sf, 85 C, 1.32 V over 30 mismatch samples
(``--corner sf --at temp=85 --samples 30``). Mean less 3 sigma is 259 mV
against 60 mV, and the case is the row read_snm_sf_hot of
signoff/kalsa.toml.

3. Not run yet
==============

The shortest bench of every other block has not been run at the crossings yet
(slow and cold, fast and hot at low supply). This comes with the closure of
the corners.
