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
figures are schematic. The column figures come from the extracted column as
it now stands, with the read bench's access at 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Bench
     - Figure
     - Crossing
     - Locked fs corner
   * - lshift
     - SAE to SAEH delay, rise / fall
     - 135 / 97 ps
     - not run
   * - read
     - access_ns, split_mv, sense_ns
     - 1.48 ns, 1087 mV, 0.80 ns
     - 1.49 ns, 1049 mV, 0.78 ns
   * - write
     - write_ns
     - 0.27 ns
     - 0.27 ns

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
     - 179 / 137 ps
     - 179 / 171 ps
     - 99 / 91 ps
     - 76 / 79 ps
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
     - 0; 170 fJ; 524 ps
     - 0; 152 fJ; 540 ps
     - 0; 158 fJ; 356 ps
     - 0; 204 fJ; 287 ps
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
rises in 135 ps and falls in 97 ps. With VDDA lowered to 1.2 V and 1.1 V at
that crossing (``--at vdd=1.2`` and ``--at vdd=1.1``) it switches in 213 / 96 ps
and 486 / 90 ps. At 1.0 V SAEH still rises, in 1.36 ns, and the bench's
falling figure comes out negative, as SAEH falls back below half of VDDS
before SAE falls. There XMPF's gate is 0.89 V below its source and it holds
upb against XMN1.

The lshift, sense and lshift_powerup rows of this section and the lshift
figures of section 1 were run again after the shifter's reset device XMPF
was added (KALSA design failures, section 2.8). With it, SAEH falls two to
three times faster and rises 10 to 33 ps later, and the sense bench's delay
grows by 14 to 47 ps. The latch and rbuf rows, whose blocks did not change,
were not run again.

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
   * - Isolation cell on VDDA, sae to SAE (ns)
     - 0.265
     - 0.186
     - 0.321
     - 0.401
   * - Column, SAE to DOUT (ns)
     - 0.818
     - 0.611
     - 0.832
     - 1.005
   * - Return shifter, falling output (ns)
     - 0.537
     - 0.453
     - 0.695
     - 0.761
   * - Whole external path (ns)
     - 1.620
     - 1.250
     - 1.847
     - 2.168
   * - Falling slew at the sequencer input (ns)
     - 0.077
     - 0.077
     - 0.091
     - 0.104

Both crossings and sf return the data inside the ss figure, and the ss
figure is inside the 2.202 ns that the flow's constraint takes (2.312 ns with
5% added). The four runs were made on the column as it now stands, with the
shifter's reset device XMPF.
