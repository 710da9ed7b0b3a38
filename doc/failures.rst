.. ==============================================================================
.. failures.rst  Design failures met and how each was mended
.. ==============================================================================

======================
KALSA design failures
======================

Each entry gives what failed, where it was seen, its cause and its fix. All
figures are schematic, from ``signoff sim`` runs of the bench named.

1. Write driver
===============

1.1 Old data pulled the wrong bitline
-------------------------------------

With WE wired straight to the stack gates, the stack for the previous data
conducted for a moment after WE rose, because DIN changes on the same clock
edge. The bitline that must stay high dropped 449 mV at tt (wdrv bench). The
fix puts two inverters on WE inside the block against one on DIN, so the stack
gates see the new data first. The drop before the word line opens is now 13 to
52 mV over the five corners.

1.2 WE path too slow at ss
--------------------------

The first two-stage WE path used weak L = 0.25 um PMOS and took 611 ps at ss
from WE to the bitline at 10% (wdrv bench). L = 0.18 um gave 476 ps but leaked
2.6 nA at ff, 85 C. The fix keeps L = 0.25 um and widens the devices (first
inverter NMOS 0.84 um, second inverter PMOS 4.0 um in two fingers), giving
537 ps and 0.10 nA.

2. Level shifter and sense latch
================================

2.1 Level-shifter falling edge too slow
---------------------------------------

A symmetric shifter (2.0 um pull-downs, 0.42/0.30 cross-coupled PMOS) took
483 ps at ss from IN to OUT on the falling output (lshift bench). A stronger
symmetric PMOS only moved the delay into the contention and gave about 330 ps.
The fix skews the halves: the side that fires the output has the strongest
pull-down and pull-up, the other side keeps only a weak keeper, and the input
inverter's PMOS is wider. The falling edge is now 247 ps at ss, and the
contention crossing (fs, 0 C, 1.32 V, 1.89 V) switches in 178 ps.

2.2 Latch offset above aim
--------------------------

The first latch measured 13.1 mV offset sigma at tt over 40 samples (offset
bench), of which the cross-coupled NMOS at 1.0/0.20 gave about 8 mV. Widening
that pair to 2.0/0.30 brought the sigma to 10.3 mV, and an input pair of
2.5/0.30 to 8.9 mV. The current offset bench gives 9.1 mV
(``signoff sim offset --corner tt --samples 40``).

2.3 Control-language traps in the offset search
-----------------------------------------------

The first offset deck did not run in ngspice. In the control language ``<``
is read as a redirection (``lt`` is used), vectors made after a ``tran`` vanish
with that run's plot (the search state is made before the first run and set
with ``let const.name``), ``compose`` reads ``1 -1`` as a subtraction, and
``$&a[$&i]`` does not nest.

3. Column
=========

3.1 Standby leakage above the stretch row
-----------------------------------------

The leakage bench at ff, 85 C measured 67.2 nA against the 50 nA stretch row
(``signoff sim leakage --corner ff``, schematic). Of this, 62.3 nA flows from
VDDS, 3.4 nA from VDDA and 1.5 nA from the word-line drivers' VDDW. In standby
SAE is low, so the level shifter's 4 um firing pull-down and the latch's 2 um
tail are off with nearly the full sense rail across them, both at
L = 0.15 um. The array blocks already use L = 0.20 um for their off devices,
which leaks far less in this kit at the hot fast corner. No fix has been tried
yet, because a longer channel in the sense path costs delay at ss, and the
row stands in signoff/pending with its figure.
