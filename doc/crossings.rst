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
benches were run there with ``--corner fs --at temp=0 --at vdds=1.89``, and
the column benches again at the locked fs corner for comparison. The shifter
figures are schematic. The column figures come from the extracted column with
its final sense path and write driver.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Bench
     - Figure
     - Crossing
     - Locked fs corner
   * - lshift
     - SAE to SAEH delay, rise / fall
     - 115 / 286 ps
     - not run
   * - read
     - access_ns, split_mv, sense_ns
     - 2.47 ns, 1174 mV, 0.71 ns
     - 2.50 ns, 1179 mV, 0.70 ns
   * - write
     - write_ns
     - 0.37 ns
     - 0.41 ns

The shifter switches at the crossing, and the read completes with the same
access time as at the locked corner. The falling SAEH edge resets the latch
and has the P and A phases to finish.

2. Read stability hot
=====================

Read stability is worst with fast NMOS at the hot end, so the read-SNM bench
was run at sf, 85 C, 1.32 V over 30 mismatch samples
(``--corner sf --at temp=85 --samples 30``). Mean less 3 sigma is 259 mV
against 60 mV, and the case is the row read_snm_sf_hot of
signoff/kalsa.toml.

3. Array and write path
=======================

The cells, precharge, word-line driver and write driver draw only from VDDA.
The shortest bench of each was run once at the two crossings below on the
schematic. signoff refuses a VDDS setting on a deck that never uses
``{vdds}``, so the VDDS part of each crossing was left out, which does not
change what these blocks see. At ss, 0 C and 1.32 V the array benches
therefore run at exactly the locked ss corner. The commands were the
following:

- ss, 0 C, 1.32 V: ``signoff sim signoff/kalsa.toml wldrv precharge wdrv
  --corner ss`` and ``signoff sim signoff/kalsa.toml rsnm --corner ss
  --samples 30``
- ff, 85 C, 1.32 V: ``signoff sim signoff/kalsa.toml wldrv precharge wdrv
  --corner ff --at vdd=1.32`` and ``signoff sim signoff/kalsa.toml rsnm
  --corner ff --at vdd=1.32 --samples 30``

The figures are given in the table below, with the limit or design aim that
each is held to.

.. list-table::
   :header-rows: 1
   :widths: 14 34 16 16 20

   * - Bench
     - Figure
     - ss, 0 C, 1.32 V
     - ff, 85 C, 1.32 V
     - Limit or aim
   * - wldrv
     - WL rise 10 to 90% (rise_ps)
     - 235 ps
     - 133 ps
     - at most 300 ps
   * - wldrv
     - WL fall 90 to 10% (fall_ps)
     - 148 ps
     - 107 ps
     -
   * - wldrv
     - driver standby current (leak_na)
     - 0.0013 nA
     - 0.077 nA
     -
   * - precharge
     - restore after a write, data held (restore_ps)
     - 1163 ps
     - 656 ps
     - within 2.0 ns, aim 1.2 ns
   * - precharge
     - restore after a write, data rising on the edge (restore_newdata_ps)
     - 1269 ps
     - 690 ps
     - within 2.0 ns, aim 1.2 ns
   * - wdrv
     - WE to bitline at 10% (fall_ps)
     - 491 ps
     - 291 ps
     -
   * - wdrv
     - write with stand-in cell (standin_write_ps)
     - 295 ps
     - 232 ps
     - column row at most 1.5 ns
   * - wdrv
     - drop of the high bitline (droop_mv)
     - 12.6 mV
     - -23.9 mV
     -
   * - wdrv
     - block standby current (leak_na)
     - 0.007 nA
     - 0.070 nA
     -
   * - rsnm
     - read SNM, mean less 3 sigma of 30 samples
     - 290 mV
     - 290 mV
     - at least 60 mV

Every block works at both crossings and meets its limit. A negative drop
means that the bitline rose above VDDA by coupling. The restore with data
rising on the precharge edge is above the 1.2 ns aim at ss (KALSA design
failures, section 1.4).

The column write bench was also run at the level-shifter contention crossing,
fs, 0 C, VDDA 1.32 V and VDDS 1.89 V, with the present write driver
(``signoff sim signoff/kalsa.toml write --corner fs --at temp=0 --at
vdds=1.89``). It gives write_ns = 0.221 ns against 0.258 ns at the locked fs
corner and the 1.5 ns limit. The figure of section 1 was taken with the
earlier write driver.

The level shifter, sense latch and restore buffer are given in section 4.

4. Sense path
=============

The level shifter, sense latch and restore buffer were run with their final
sizes at the two crossings that no locked corner holds, each with its own
bench and with the sense bench that chains all three. The ss crossing (0 C,
VDDA 1.32 V, VDDS 1.89 V) was run with ``--corner ss --at vdds=1.89``, and the
ff crossing (85 C, VDDA 1.32 V, VDDS 1.71 V) with
``--corner ff --at vdd=1.32 --at vdds=1.71``, both as
``signoff sim signoff/kalsa.toml BENCH`` on the schematic. The table below
gives the figures beside those of the locked ss and ff corners.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 14 14 14

   * - Bench
     - Figure
     - ss crossing
     - ss
     - ff crossing
     - ff
   * - lshift
     - SAE to SAEH, rise / fall
     - 146 / 392 ps
     - 149 / 432 ps
     - 85 / 239 ps
     - 66 / 191 ps
   * - latch
     - errors; SAEH to output, 100 mV / full split
     - 0; 129 / 119 ps
     - 0; 148 / 136 ps
     - 0; 126 / 115 ps
     - 0; 106 / 93 ps
   * - rbuf
     - fall / rise; input capacitance
     - 167 / 963 ps; 1.94 fF
     - 166 / 972 ps; 1.96 fF
     - 112 / 412 ps; 2.21 fF
     - 93 / 332 ps; 2.28 fF
   * - sense
     - errors; energy per sense; SAE to restored output
     - 0; 170 fJ; 477 ps
     - 0; 149 fJ; 496 ps
     - 0; 155 fJ; 337 ps
     - 0; 198 fJ; 273 ps
   * - lshift_powerup
     - errors
     - 0
     - 0
     - 0
     - 0

Every block decides and resets at both crossings. At the ss crossing every
delay is within 1% of the ss corner or shorter, because the higher sense rail
helps. The ff crossing, hot with both rails low, is slower than the ff corner
but well inside the ss corner. The sense bench's reset check (both restored
outputs above 90% of VDDA and SAEH below 10% of VDDS before the next S) holds
at both.

The level shifter was also run at its contention crossing (fs, 0 C, VDDA
1.32 V, VDDS 1.89 V) with ``--corner fs --at temp=0 --at vdds=1.89``. SAEH
rises in 115 ps and falls in 286 ps. With VDDA lowered to 1.2 V and 1.1 V at
that crossing (``--at vdd=1.2`` and ``--at vdd=1.1``) it switches in 176 / 369 ps
and 366 / 609 ps. At 1.0 V SAEH still rises, in 1.37 ns, and the falling edge
does not finish within the bench's window.

5. Return path
==============

The drawn return shifters were run on the extracted column with the capture
bench (``signoff sim signoff/kalsa.toml capture``) at the level shifter's
contention crossing (fs, 0 C, VDDA 1.32 V, VDDS 1.89 V, with ``--corner fs
--at temp=0 --at vdds=1.89``) and at the ff crossing (85 C, VDDA 1.32 V, VDDS
1.71 V, with ``--corner ff --at vdd=1.32 --at vdds=1.71``), and at the locked
sf corner, where the shifter's weak PMOS is slowest. The table below gives
the figures beside those of the locked ss corner, which sets the sequencer's
capture constraint.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - fs crossing
     - ff crossing
     - sf
     - ss
   * - VDDA buffer, SAE port to column pin (ns)
     - 0.115
     - 0.097
     - 0.157
     - 0.185
   * - Column, SAE to DOUT (ns)
     - 0.724
     - 0.549
     - 0.702
     - 0.869
   * - Return shifter, falling output (ns)
     - 0.592
     - 0.499
     - 0.851
     - 0.907
   * - Whole external path (ns)
     - 1.431
     - 1.145
     - 1.710
     - 1.962
   * - Falling slew at the sequencer input (ns)
     - 0.081
     - 0.082
     - 0.098
     - 0.111

Both crossings and sf return the data inside the ss figure that the flow's
constraint takes (1.995 ns with 5% added).
