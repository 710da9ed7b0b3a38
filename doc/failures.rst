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

1.3 Bitline released late into precharge
----------------------------------------

After a write, the stack held BL near 0.1 V well into the precharge phase at
ss and sf, 0 C. The falling WE edge reached the stack gates through XMPW1, a
0.42/0.15 um PMOS charging wen against the 4.0 um gate of XMPW2, and then
through XMNW2. In a trial run at sf, wen crossed half rail 422 ps after WE and
wei 595 ps after WE. The precharge bench had started from a bitline already
released (914 ps at sf with 18 fF a side), so it did not show the delay. It
now holds BL low through the write driver and releases it on the precharge
edge, with 20 fF a side.

The fix widens XMPW1 to 2.0/0.15 um in two fingers. Its gate load on WE
delayed the write start, so XMNW1 was widened to 2.0 um in two fingers at
L = 0.18 um. This NMOS is off in standby, and at L = 0.18 um it leaks 25
times less per width than at L = 0.15 um at ff, 85 C. A wider XMNW2 only
loaded wen and gained nothing. The restore time from the precharge edge to both bitlines
within 10 mV of VDDA (restore_ps) is given below, from
``signoff sim signoff/kalsa.toml precharge --corner CORNER`` on the schematic
with the new bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Before (ps)
     - After (ps)
   * - tt
     - 926
     - 759
   * - ss
     - 1472
     - 1163
   * - ff
     - 636
     - 543
   * - sf
     - 1525
     - 1157
   * - fs
     - 829
     - 708

The column write bench gives 0.258 ns at fs against 0.254 ns before
(``signoff sim signoff/kalsa.toml write --corner fs``). In the write-driver
bench the bitline reaches 10% within 4 ps of its time before, counted from
the source edge, and the drop of the bitline that must stay high is at most
13 mV over the five corners against 52 mV before. The block's standby current at ff,
85 C falls from 0.102 to 0.081 nA (``signoff sim signoff/kalsa.toml wdrv
--corner ff``), and the column leakage bench gives 67.14 nA against 67.16 nA
before (``signoff sim signoff/kalsa.toml leakage --corner ff``).

1.4 New data pulls the other bitline at the precharge edge
----------------------------------------------------------

When the next write's data is launched on the edge that ends a write, DIN
reaches its stack before the stack gates fall, so the bitline that was high
is pulled low at the start of precharge. The first column decks launched DIN
this way, from the precharge cycle of each write. The precharge bench has a second bitline pair for this case, with DIN
rising on the edge (restore_newdata_ps). BLB falls to 0.08 V at sf and the
restore takes 1286 ps at sf and 1269 ps at ss, against 1579 and 1543 ps
before the fix of 1.3. This is within the 2.0 ns phase but above the 1.2 ns
aim.

A third NMOS in each stack, gated by WE directly at the VSS end, was tried on
a copy of the driver that was not kept. It brought this case to 1155 ps at
sf, but the column write at fs grew to 0.355 ns with 2.0 um devices and to
0.329 ns with 3.0 um devices, so it was not adopted. The case is avoided by
the timing of the phases instead. DIN is launched with WE on the edge that
opens A and held through P after a write, which is how the column decks now
drive it and how the sequencer must drive it. The precharge bench keeps the
case as a check of the margin.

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
2.5/0.30 to 8.9 mV. The first cut then gave 9.1 mV
(``signoff sim offset --corner tt --samples 40``).

2.3 Control-language traps in the offset search
-----------------------------------------------

The first offset deck did not run in ngspice. In the control language ``<``
is read as a redirection (``lt`` is used), vectors made after a ``tran`` vanish
with that run's plot (the search state is made before the first run and set
with ``let const.name``), ``compose`` reads ``1 -1`` as a subtraction, and
``$&a[$&i]`` does not nest.

2.4 Sense path energy too close to the read-energy limit
--------------------------------------------------------

The column read at tt took 0.341 pJ against the 0.4 pJ limit, with 35 to
60 fJ of extracted wire still to come, and the sense rail carried 55% of it.
On the sense bench (18 fF bitlines through 10 kohm, 100 mV split, VDDA
1.32 V) the first cut took 281 fJ per sense. Most of the shifter's share was contention.
XMN1 (4.0 um) pulled upb down against XMP1 (2.0/0.30) for the first 300 ps of
every SAE rise, and XMP1 was that strong only to speed the falling SAEH edge,
which has the whole of P and A (4 ns). The rest went into large nodes: a
3.0 um input PMOS on SAE, a 2 um latch tail and four reset PMOS on SAEH, the
inner-node reset, and 2.0/0.30 cross-coupled NMOS on the latch outputs.

The fix makes both cross-coupled PMOS of the shifter weak (0.42/0.30), so its
pull-downs shrink to 0.84 um and its input inverter to 0.42 um. The latch tail
is 0.84 um, the cross-coupled NMOS 1.2/0.30, the cross-coupled and reset PMOS
0.42 um, and the inner-node reset is gone (see 2.5). The restore buffer's
second stage is 0.42/1.5. Sizes were searched over a small grid against energy
at tt and delay at tt and ss, with the offset rerun for every accepted step.
The cross-coupled NMOS stops at 1.2 um because 1.0 um gives 9.7 mV of offset
sigma.

The table below compares the two designs on the sense bench
(``signoff sim signoff/kalsa.toml sense --corner tt --at vdd=1.32`` and
``--corner ss``), the offset bench and the column benches, all schematic.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Figure
     - First cut
     - Now
   * - Energy per sense, tt, VDDA 1.32 V
     - 280.7 fJ
     - 160.7 fJ
   * - of which VDDA / VDDS
     - 86.8 / 193.8 fJ
     - 64.1 / 96.6 fJ
   * - of which SAE input / shifter / latch / restore buffers
     - 29.0 / 122.7 / 80.1 / 48.8 fJ
     - 14.8 / 46.3 / 54.0 / 45.6 fJ
   * - SAE 50% to restored output 50%, tt, VDDA 1.32 V
     - 404.8 ps
     - 390.9 ps
   * - SAE 50% to restored output 50%, ss
     - 519.2 ps
     - 496.5 ps
   * - Latch offset sigma, tt, 40 samples
     - 9.1 mV
     - 9.16 mV
   * - Column read energy, tt (``energy --corner tt``)
     - 0.341 pJ
     - 0.234 pJ
   * - of which VDDS
     - 187.6 fJ
     - 94.4 fJ
   * - Column read access / sense path, ss (``read --corner ss``)
     - 2.25 / 0.54 ns
     - 2.13 / 0.50 ns

The energy per sense falls by 43%, short of the aim of one half. The restore
buffers are near their floor, because the two 20 fF loads alone take 35 fJ,
and a smaller latch or tail than above costs either delay beyond the first
cut's or offset sigma above 9.5 mV. The falling SAEH edge now takes 286 ps at
fs, 0 C, 1.32 V and 1.89 V (178 ps before), well inside P.

2.5 Latch memory without the inner-node reset
---------------------------------------------

With the inner-node reset removed, the inner nodes charge through the
cross-coupled NMOS to about a threshold below VDDS, and how far each gets
depends on the bitlines during the reset. A copy of the offset bench with one
read before each decision, run by hand in ngspice with signoff's start-up file,
held the earlier read's split on the bitlines through the reset. Over 10
samples at tt the offset after a read of one value differed from that after
the other by 32 mV for a 0.3 V split and by 8.3 mV for 0.1 V. The first cut,
with the reset, stayed within 0.1 mV, the search's step.

In the column the reset always spans P, in which both bitlines are precharged
to VDDA. With a full split and then a precharge before the decision, the same
copy stayed within 0.1 mV at tt, ss, sf and fs. The inner-node reset was
therefore left out, which saves 11 fJ and 40 ps per sense, and the latch now
depends on the precharge to clear its last decision. The sense bench checks
this at every run. Its first cycle reads the opposite value with a full split,
the bitlines are precharged in P and split in A, and a 10 mV decision must come
out right. Holding the full split through P in that bench makes both 10 mV
decisions fail at tt. Putting the inner-node reset back on the present sizes
gives 172 fJ, 431 ps at tt and 554 ps at ss, so it would also need a larger
tail.

2.6 Sense rail up before the array rail
---------------------------------------

With VDDS up and VDDA at 0 the shifter's pull-downs had no gate drive, upb
floated between the rails and the output inverter conducted, while SAEH sat
high enough to turn on the latch tail. The shifter now has a PMOS (XMH,
0.42/2.0) from VDDS to upb with its gate on VDDA. It holds upb at VDDS, and
so SAEH low, while VDDA is off. With VDDA up its gate is at most 0.57 V below
its source, and at fs, 0 C, 1.89 V it passes about 50 pA against the 140 uA of
XMN1. The weak cross-coupled PMOS alone still left 8 uA at ff, 85 C.

The table below gives the figures of the shifter bench with VDDS up and VDDA
held at 0 V for 1 us, then ramped
(``signoff sim signoff/kalsa.toml lshift_novdda --corner ff``, and ss and tt),
schematic. SAEH is given as a share of VDDS, and the ramp figure is the peak
I(VDDS) while VDDA ramps with SAE low.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - SAEH, first cut / now
     - I(VDDS), first cut / now
     - Ramp peak, first cut / now
   * - ff, 85 C
     - 76.3% / 0.0001%
     - 49.4 uA / 1.7 nA
     - 92.2 / 1.2 uA
   * - ss, 0 C
     - 51.9% / under 0.0001%
     - 5.22 uA / 0.17 nA
     - 21.3 / 2.1 uA
   * - tt, 27 C
     - 38.8% / under 0.0001%
     - 22.9 uA / 0.19 nA
     - 50.5 / 2.9 uA

The power-up bench settles to its input with either rail first at all five
corners and at the two crossings of KALSA corner crossings, section 4
(``lshift_powerup``, errors = 0).

2.7 Standby leakage, attempt 1
------------------------------

The column leaked 67.2 nA at ff, 85 C against the 50 nA stretch row, 62.3 nA
of it from VDDS. A standby deck of the sense path alone at ff, 85 C (run by
hand in ngspice with signoff's start-up file and corner header) put 62.0 nA of
the VDDS current in the shifter's output PMOS XMPO (1.5/0.15), which is off
in standby with the whole sense rail across it. The off pull-down XMN1 drew
0.19 nA and the latch tail 0.06 nA. At ff, 85 C and 1.89 V this kit's
pfet_01v8 leaks ten to forty times more at L = 0.15 um than at 0.18 um.

The attempt gives XMPO a channel of 0.18 um, at the 0.6 um width that 2.4
allows. The sense path then draws 1.28 nA from VDDS in standby. The column
(``signoff sim signoff/kalsa.toml leakage --corner ff``, schematic) gives
6.17 nA, of which 1.28 nA is from VDDS, 3.43 nA from VDDA and 1.46 nA from the
word-line drivers' VDDW. With XMPO at 0.6/0.15 the column gives 17.8 nA. The
longer channel costs 21 ps at ss on the sense bench (475.6 ps against
496.5 ps) and 15 ps at tt, inside the first cut's 519.2 ps, so it is kept.

2.8 Read energy over the limit, counted whole
---------------------------------------------

The energy bench counted each read from its A edge to the next, and took
only reads that follow a write. A read's bitlines, latch and restored output
come back in the precharge cycle of the next operation, and DOUT or DOUTB
reaches 50% about 0.5 ns after the next A edge at tt, so none of those
windows held the 20 fF restore of its own read. The bench now counts a
single read across the idle slot after it and a read that follows a read up
to the next A edge. Counted so, the extracted column took 0.4123 pJ at tt
(VDDA 82.9, VDDW 79.5, VDDS 80.8 and WLB 28.1 fC a read), against 0.364 pJ in
the old window and the 0.4 pJ limit (``signoff sim signoff/kalsa.toml energy
--corner tt``).

Probes in a copy of that run, run by hand in ngspice with signoff's start-up
file, placed 47.6 fC of the sense-rail charge in the precharge cycle. 9.7 fC
of it left through the latch tail before the reset PMOS turned on, not
through the reset device as 4.10 assumed. SAE and PCHB fall on the same edge,
and SAEH followed SAE by 0.49 ns at tt (0.70 ns at ss), so the precharge
lifted the discharged bitline 0.02 ns after SAE fell into a latch still
enabled. The rising bitline's input device then drained its inner node and
the tail to ground, and the reset recharged them from VDDS. In the same copy
a precharge started 0.5 ns later took the sense rail to 69.2 fC a read.

The attempts were made in copies of the extracted run unless a commit is
named, and are given below with the sense delay they cost, SAE 50% to the
falling output at 50% at ss against 0.895 ns before.

=================================================  ========  ========
Change                                             Energy    Delay
=================================================  ========  ========
none, counted whole                                0.412 pJ  0.895 ns
NMOS on PCHB under the tail, 1.25 um               0.396 pJ  +93 ps
the same, 2.0 um                                   0.397 pJ  +56 ps
the same with the tail, both 1.0 um                0.397 pJ  +108 ps
NMOS on SAE under the tail, 1.25 um                0.395 pJ  +168 ps
PMOS from VDDS to upb on SAE, 0.42/0.15 um         0.389 pJ  +34 ps
the same, 0.42/0.18 um                             0.391 pJ  +38 ps
=================================================  ========  ========

A device under the tail must be drawn in one diffusion with XMT, so at its
width, and it slows every sense, since its gate sits at VDDA. The PMOS
(XMPF in kalsa_lshift) raises upb straight from SAE, so SAEH falls 0.19 ns
after SAE at tt and 0.27 ns at ss, before the precharge has lifted the low
bitline past the input device's threshold. Drawn with its drain on a met2
riser and its own landing on the upb row it gave 0.396 pJ, because upb took
0.82 fF more wiring and each fF there costs about 5 fC of sense-rail charge.
It now shares the upb contact of XMP1, and its gate runs straight up to that
of XMN1, which gives 0.389 pJ (VDDS 68.3 fC) with 0.2 fF more on upb. With
SAE high its gate is 0.4 to 0.57 V below its VDDS source, and it passes up to
0.5 uA against XMN1 at 85 C. The return shifters' inputs idle high, so they
keep the cell without XMPF as kalsa_rshift. Narrowing the latch input pair to
2.0 um, the cross-coupled NMOS to 1.0 um or the restore buffer's XMP1 to
1.0 um saved 1.6 to 2.6 fJ each and was not taken.

3. Column
=========

3.1 Standby leakage above the stretch row
-----------------------------------------

The leakage bench at ff, 85 C measured 67.2 nA against the 50 nA stretch row
(``signoff sim leakage --corner ff``, schematic). Of this, 62.3 nA flows from
VDDS, 3.4 nA from VDDA and 1.5 nA from the word-line drivers' VDDW. In standby
SAE is low, and the level shifter's 4 um firing pull-down and the latch's
2 um tail, both off at L = 0.15 um with nearly the full sense rail across
them, were first taken to be the cause. That was wrong. A standby deck of the
sense path put the current in the shifter's output PMOS, and the fix of 2.7
(attempt 1) brought the column to 6.17 nA on the schematic, inside the row.

3.2 Time reversal in the co-simulation
--------------------------------------

With the sequencer in Icarus through d_cosim and every output delayed by its
own digital buffer after a 1 ps co-simulation delay, the function bench at tt
stopped with 64 errors 'time reversal in Icarus Shim VPI', each about 44 ps
after a clock edge (``signoff sim signoff/kalsa.toml function --corner tt``).
With one uniform delay of 650 ps on the co-simulation the same bench had run
clean at tt and ss. The delay common to every output (1.28 ns) now sits on
the co-simulation and only the remainder on each output's buffer, and the
function bench at tt runs clean with 32 bits read and 32 registered.

3.3 Phases late by the routed sequencer
---------------------------------------

The first harness gave every sequencer output 650 ps, the clock-to-output of
one dfrtp_1 from the kit's Liberty at ss_n40C_1v60. The routed sequencer's
outputs then left 1.28 to 1.72 ns after the edge at its flops at that corner
(seq_flow), and the word-line outputs, on set flops, 0.42 ns after SAE. The
harness now takes each output's own rising and falling figures from the
routed sequencer, which after 6.6 and 6.7 are 0.77 to 1.39 ns, and every
measurement window opens 0.5 ns after its clock edge (kalsa/sequence.py). A
first lag of 1.0 ns would have missed SAE once its output left at 0.90 ns.
With one figure a output, the later of its two edges, the read at ss, 1.32 V
gave an access of 1.81 ns and a split of 1139 mV on the extracted column
(first routed figures, ``signoff sim signoff/kalsa.toml read --corner ss``),
against 2.35 ns and 1161 mV with phases from bench sources. The word lines
come from set flops, which fall 0.62 ns sooner than they rise, so that
harness opened the word line 0.55 ns late and shortened the access. With
both edges apart the same read gives 2.33 ns and 1152 mV.

4. Layout
=========

The entries below come from Magic's full rules, the kit's KLayout deck and
``signoff run signoff/kalsa_column.toml`` on the drawn column. Timings in this
section are from the extracted column.

4.1 Devices drawn on top of one another
---------------------------------------

The first test stack of four cells gave 1352 errors in Magic's full rules,
with all six devices of a cell at one point. The kit's generator draws at the
origin of the cell being edited, whatever the box, and after ``getcell``
Magic's ``cellname list self`` names the placed cell rather than the edit
cell, so the script also lost track of its own cell. Each device size is now
drawn once in a cell of its own and placed by its centre, and the script keeps
the cell being drawn in a variable.

4.2 Pass-gate poly end beside the pull-down diffusion
-----------------------------------------------------

With the pass gate and pull-down sharing the storage-node contact, Magic's
full rules flagged poly.4 at every pass gate. The 1.00 um pull-down diffusion
starts at the edge of the 0.42 um pass gate's poly, so the poly end cap lies
against it, and two contacts offset to make room would merge their cuts. Each
pass gate now keeps its own storage-node contact 0.34 um from the pull-down's,
joined in li, which sets the cell pitch at 2.84 um.

4.3 Generator wells reach past the device
-----------------------------------------

Magic's full rules reported diff/tap.9 and nwell.2a between the array NMOS and
the pull-up wells, and again between the word-line driver PMOS and NMOS. The
generator's well covers the device's poly, gate contacts included, plus
0.18 um. It reaches 0.52 um from a pull-up's centre and 2.415 um from the
driver PMOS centre. The wells drawn by the script now cover the generator's,
and spacings are taken from them.

4.4 Gate contacts on one end move the device
--------------------------------------------

An input-pair array with the generator's gate contacts on its top end only
gave li.1 at the BLB gate bridge in both DRC decks. The generator centres its
bounding box on the origin, so contacts on one end alone drew the device
0.155 um below where the script placed its wiring. The input pair is now drawn
as single units with the script's own gate contacts (see 4.5), and the
script stops with a message wherever the generator's contacts would sit on
one end only.

4.5 Minimum-size input pair shorted the bitlines
------------------------------------------------

With the latch input pair at 0.42/0.15 um, as the offset fault draws it, the
first latch failed both DRC decks (met2 spacing) and LVS, where the equaliser
was dropped as a shorted device. At l = 0.15 um the generator moves alternate
gate contacts to the other end, so the BL and BLB landings met the wrong
fingers and joined BL to BLB. The pair is now drawn as single units, each with
its own gate contact, A B B A when half a device is 0.42 um wide or more and
A B otherwise. The fault now passes DRC, and LVS differs only in the pair's
size.

4.6 Sense path slowed by its own wiring
---------------------------------------

On the first drawn column the read bench gave read.sense_ns = 1.32 ns at ss,
1.32 V, against 0.54 ns on the schematic (``signoff sim signoff/kalsa.toml
read --corner ss``). OUT and OUTB ran through three channels and two parallel
met4 risers 0.3 um apart, and carried 12 fF of wiring each, 5 fF of it between
them. Rerun without wiring capacitance, the extracted deck gave 0.57 ns, so the
devices match and the wiring is the cause. The cross-coupled NMOS and PMOS
rows now face each other across one channel, the restore buffers sit right
below the latch, and the risers are 1.4 um apart. OUT and OUTB now carry
6.6 and 9.0 fF, and sense_ns is 1.15 ns at ss.

The rest of the excess is open. Removing the wiring on one group at a time
in the extracted ss deck saves 184 ps for OUT and OUTB, 128 ps for the tail
and inner nodes, 72 ps for SAEH, 53 ps for the restore-buffer nodes and
43 ps for the level-shifter nodes. These are the nets to shorten when the
latch gets shared-diffusion units.

4.7 Via2 landings closer than their pitch
-----------------------------------------

Two stubs of one net that met a track 0.35 um apart gave via2 and met2
spacing errors, and a via1 and via2 closer than 0.3 um on one stub left a
met2 notch. Tracks are now drawn last over all their landings, stubs of one
net closer than 0.45 um share a via2 and a met2 bar, and a stub shorter than
0.6 um is as wide as its via pads.

4.8 Hold device did not fit the level-shifter rows
--------------------------------------------------

The resized level shifter gained XMH, a 0.42/2.0 um PMOS that is 2.58 um long
when stood upright. The old shifter row held the VDDS devices, the 1.27 um
well gap and the VDDA input inverter side by side, and with XMH added it ran
1.2 um past the column. Both DRC decks flagged nwell.1, met1.2 and
diff/tap.10 at the right edge. For the first build the input inverter moved
beside the restore buffers. In the floorplan of 4.9 XMH is turned so that it
spans the output channel, with its drain on the upb row and its gate taken in
li to the VDDA spine.

4.9 Read energy over the aim on the extracted column
----------------------------------------------------

With the resized sense path in the old floorplan the energy bench gave
0.419 pJ at tt (``signoff sim signoff/kalsa.toml energy --corner tt`` after
``make layout``), against 0.251 pJ on the schematic and an aim of 0.37 pJ.
The sense rail drew 112.5 fC against 55.7 fC on the schematic. SAEH ran 30 um
up a met4 riser to the tail, OUT and OUTB ran 10 um down parallel risers, and
every terminal climbed to a met3 track.

The sense path is now three rows. The input pair and tail stand under the
bitlines, the cross-coupled NMOS below them with their inner-node contacts
straight under those of the pair, and the PMOS row faces the NMOS across one
output channel. The level shifter takes the left end of the NMOS and PMOS
rows, so SAEH stays in that channel, and its input inverter sits at the left
end of the first row on its own VDDA well. The restore buffers stand below the
PMOS row, each first gate under its output's column. Nets are met1 rows
reached by gates in li and by drains in met2, and no net of the sense path
uses met3 or met4. The periphery is 18.5 um shorter.

The table below gives the extracted figures before and after, at tt for
energy and at ss, 1.32 V for the read bench (``read --corner ss``).

=========================  ============  ========
Figure                     Before        After
=========================  ============  ========
read_pj                    0.419         0.374
vdda_fc                    61.2          68.1
vddw_fc                    74.2          74.2
vdds_fc                    112.5         81.8
wlb_fc                     19.3          19.3
access_ns                  2.75          2.39
sense_ns                   1.15          0.82
=========================  ============  ========

The wiring on the switching nets of the sense path fell as listed below, in
fF, from the extracted netlist.

=========================  ============  ========
Net                        Before        After
=========================  ============  ========
OUT                        6.62          4.50
OUTB                       8.13          4.03
SAEH                       6.88          2.34
upb                        3.92          1.91
up                         2.09          1.02
inb                        4.31          1.23
SAE                        4.76          1.46
tail                       3.47          1.85
inner_bl                   3.34          1.55
inner_blb                  2.26          1.70
=========================  ============  ========

The column still misses the aim by 4 fJ. Deleting the wiring capacitors of
one group from the extracted energy deck and rerunning it gives 0.337 pJ
without the level-shifter nets and SAEH, 0.349 pJ without the bitlines and
0.357 pJ without OUT and OUTB. With no column wiring at all it gives
0.292 pJ. What is left is spread over many short nets, and none of the
remaining layout moves tried was worth more than 2 fJ.

4.10 Most of the sense-rail charge flows in reset
-------------------------------------------------

In the energy bench at tt, 31.6 fC of the sense-rail charge of a read flows
while the latch fires and 51 fC in the following precharge cycle. When SAE
falls, upb rises through the weak XMP1 of the level shifter, so SAEH falls
slowly. While it falls, XMR1 or XMR2 and the tail are both on, and with both
bitlines precharged the input pair is fully on. Current then flows from VDDS
through the reset device, the cross-coupled NMOS and the input pair to ground,
and the shifter's output inverter also conducts. Each fF of wiring on upb
costs about 5 fC of sense-rail charge, and each fF on up about 6 fC, several
times what the node's own charge would be. This is why the level-shifter nets
were shortened before any other. A faster upb rise or a reset that turns the
tail off first would remove most of this charge, and that is a schematic
change.

One such change was tried on a copy: both cross-coupled PMOS of the shifter
at 0.84/0.30 um instead of 0.42/0.30 um, in the schematic and the layout
table (the drawn pair shares one diffusion, so both must change). The
extracted read energy rose from 0.369 to 0.397 pJ at tt, VDDS from 78.4 to
93.8 fC, and the falling SAEH edge at fs, 0 C, 1.32 V and 1.89 V slowed from
286 to 343 ps, because XMN2 then fights a stronger XMP2. It was not kept. The
row is met with the weak pair, and the reset-cycle charge stays open as the
next saving in the sense path. Section 2.8 later found 9.7 fC of this charge
leaving through the tail before the reset device turns on.

4.11 Inner-node wiring out of balance
-------------------------------------

In the first cut of the new floorplan inner_bl carried 0.80 fF of wiring and
inner_blb 1.73 fF. In the A B B A input pair one net joins the outer units and
the other the inner ones, and the inner net was joined by a short li bridge.
A 0.9 fF difference on the inner nodes offsets the latch whatever the device
matching. The ibl and iblb rows now span the same width on either side of the
tail row, so both couple alike to the tail. The nodes carry 1.55 and 1.70 fF,
and the tail couples 0.52 and 0.56 fF to them.

4.12 Bitlines at minimum width
------------------------------

The bitlines were 0.26 um wide and 0.84 um apart over the cell's NMOS column,
and carried 13.8 fF (BL) and 12.4 fF (BLB) of wiring. At 0.14 um wide and
1.2 um apart in the array they carry 12.9 and 11.4 fF. At 1.0 and 1.6 um apart
BL carried 12.9 and 13.2 fF, since BL moves towards the ground column and rail
as it leaves BLB, and the cell height stayed 2.84 um in every case. The bitlines are
1.2 um apart in the array and step over to the periphery's 0.84 um just below
the first cell. With thinner periphery columns and the write driver's bitline
tracks spread, BL carries 12.6 fF and BLB 11.2 fF. The array alone accounts
for 7.9 and 6.9 fF of this (a 16-cell stack extracted on its own).

4.13 Word-line load checked against the array
---------------------------------------------

The drawn word-line load adds 31.5 fC of VDDW charge per read. Its slices tie
the pass gates to rails that the cell does not have, so it was checked against
the array. A row of fifteen cells between mirrored neighbours, extracted on
its own, carries 25.6 fF of word-line wiring, against 22.0 fF in the load.
The load therefore understates the array, and it stays as drawn.

4.14 Row landings and the placement of the pair
-----------------------------------------------

Landings of one net on a met1 row with pads taller than the row left met1 and
met2 notches, a tap centred off the 5 nm grid lost 5 nm of li width, and two
li landings of one net from opposite sides left li slivers (Magic li.1, li.3).
Rows are now as tall as their pads, taps sit on the grid, and landings closer
than a cut pitch are joined over their full width. With one cross-coupled
unit a side (periphery widths at 0.4 times), the search that places the input
pair over the cross-coupled NMOS rejected the only aligned offset by a
rounding error at the column edge. An inner node then climbed into a dummy
and LVS found inner_blb joined to VSS. The search now allows 1 nm. Periphery
widths from 0.4 to 1.6 times now give no DRC error, and LVS differs only in
sizes. At 0.4 and 0.6 times the precharge devices alone give nwell and met1
errors, as they did before this floorplan.

4.15 Return shifter slow on its falling edge
--------------------------------------------

kalsa_lshift drawn alone for the return of DOUT and DOUTB took 0.916 ns at
ss from its input falling to its output falling into 5 fF, against 0.469 ns
on the schematic (a deck of the shifter alone, extracted and schematic, at
the ss corner's models and supplies). The falling output is the edge that the
column does not time, with weak cross-coupled PMOS, and the wiring of inb and
upb (about 2 and 3.6 fF) slows it most: 3 fF on upb alone added 0.15 ns on the
schematic, and 1.5 fF on inb 0.11 ns. Standing the pull-down of XMP2 next to
the input inverter and XMP1's next to it, so that inb, up and upb each join
neighbouring columns, gave 0.880 ns. The capture path was then closed in the
sequencer (section 6).

5. Error model
==============

The error model (``kalsa/model.py``) integrates both bitlines of a read of a
stored 0 at address 15 from its own block runs at the corner, and compares the
split with a read of the extracted column in the same bench
(``signoff sim signoff/kalsa.toml model --corner CORNER``). The sources of its
parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - Cell current against V_BL and V_WL
     - DC sweeps of ``kalsa_bitcell`` (schematic), BL swept with BLB at the
       rail and BLB swept with BL at the rail, at the corner rail and every
       rail from 0.70 to 1.50 V
   * - Cell current spread
     - 24 mismatch instances of ``kalsa_bitcell`` in one run at the run's
       fixed seed, read current at each rail
   * - Bitline capacitance against voltage
     - Common-mode current step on both bitlines of the extracted column, its
       word lines low and its precharge released
   * - BL to BLB coupling
     - The extracted column's capacitors between the bitlines, plus the
       latch's own coupling from a ramp on BL with BLB held
   * - Precharge release
     - The same extracted run, before the current step
   * - Word line, and its push into each bitline
     - The extracted column's driver into its drawn load and the other
       columns' ``kalsa_wlload``, both bitlines held at VDDA and the precharge
       on. Each line's current beyond the cell table is added to that line.
   * - Kickback and sense enable
     - ``kalsa_latch`` with the drawn ``kalsa_lshift`` and a kit buffer, inputs
       held
   * - Latch offset sigma
     - Eight mismatch instances of the offset bench's circuit, searched by
       bisection side by side
   * - Latch noise
     - ``.noise`` with the tail on and the outputs held at VDDS, inner-node
       noise to 100 GHz over the low-frequency gain. This is an estimate.

The read-failure sweep (ss only) uses the cell tables and spread at each rail,
a small word-line run at each rail (driver, kit buffer, one cell,
``kalsa_wlload`` and the column's extracted word-line wire), and the corner's
capacitance, coupling, offset, noise and sense-enable time. Rails below
1.32 V are extrapolations from block runs at those rails.

The figures of the finished model on the extracted column are given below
(model bench, one run a corner).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 100 ps (mV)
     - 200 ps (mV)
     - 400 ps (mV)
     - Sense (mV)
     - Error (%)
     - CPU (s)
   * - tt
     - 68.7 / 67.9
     - 266.3 / 262.3
     - 724.1 / 713.0
     - 1239 / 1236
     - 1.56
     - 45.1
   * - ss
     - 11.0 / 11.0
     - 95.2 / 93.9
     - 391.2 / 385.2
     - 1168 / 1161
     - 1.56
     - 75.3
   * - ff
     - 163.1 / 161.0
     - 467.7 / 460.5
     - 1021 / 1006
     - 1327 / 1325
     - 1.57
     - 41.0
   * - sf
     - 38.1 / 37.6
     - 168.1 / 165.2
     - 601.3 / 590.8
     - 1155 / 1149
     - 1.78
     - 49.1
   * - fs
     - 39.7 / 39.3
     - 166.8 / 164.6
     - 462.9 / 456.3
     - 1182 / 1178
     - 1.43
     - 41.3

Each split is given as model / extracted. At ss the bench also prints
model.vmin_v = 1.12 V (model, stretch row model_vmin). The CPU time is user
plus system of the whole ``signoff sim`` call, which at ss includes the
read-failure sweep. The model's split at ss and its read-failure sweep are
plotted in ``doc/model_split_ss.png`` and ``doc/read_failure_ss.png``
(``make model-plots``). Each side is compared at its own WL 50% and its own
sense enable. After sense enable the model's kickback goes about 110 mV deeper
than the extracted column's at ss, because the latch's kick currents are taken
into held inputs. This lies after the last comparison instant.

5.1 Cell table sweep wrote the cell
-----------------------------------

The first cell table swept BL and BLB together from one source. With both
lines at -0.10 to -0.15 V and the word line above 0.45 V (0.70 V rail) to
0.95 V (1.50 V rail), the low BLB wrote the cell, and the sweep check found q
above qb at 62 to 250 points a rail (tt). BL is now
swept with BLB at the rail, and BLB alone with BL at the rail, which covers
the high line in a read. The BLB sweep first started 0.4 V below every rail,
and at sf it still wrote the cell at 0.70 to 0.80 V (from 0.30 V at the
0.70 V rail). It now starts 0.4 V or 35% of the rail below the rail, whichever
is less.

5.2 BL to BLB coupling missed
-----------------------------

The first model on the extracted column missed model_split at tt by far
(33.4%, at sense enable 1488 mV against 1236 mV extracted). BLB stayed at
1.49 V while the extracted BLB fell to 1.23 V as BL discharged. The coupling
had been taken from the latch alone (0.12 fF through the floating tail), but
the bitlines run 1.2 um apart along the array and the extracted column holds
3.13 fF between them. The model now adds the extracted capacitors between
the nets bl and blb. The same run then gave 17.4% at tt, with the largest
error at 100 ps (79.7 mV against 67.9 mV).

5.3 Word-line coupling taken from the whole rise
------------------------------------------------

At ss the split at 100 ps after WL 50% is only 11.0 mV on the extracted
column, so 15% is 1.65 mV there. The first word-line coupling integrated the
current into the held BLB over the whole rise and read 0.94 fF, because the
opened pass gate carries a steady current once the word line is up. The
model's lines rose 25 mV over the word-line edge against 5 mV extracted, and
the error at 100 ps was 69.8% (18.7 mV against 11.0 mV). Taking the charge on
the edge alone, less the steady current, gave 0.17 fF and 53.7% (16.9 mV).

5.4 Drawn cell behind the cell table on the word-line edge
----------------------------------------------------------

With both bitlines held at VDDA on the extracted column, the current drawn
from BL on the word-line edge lies 1.0 to 1.3 uA below the schematic cell's
DC table up to 100 ps after WL 50% at ss, and BL takes about twice the
word-line charge of BLB. The model now adds each line's measured current
beyond the table to that line. A first trial left the precharge released in
that run, so the release current was counted twice and both lines sat 65 mV
high before the word line rose (28.2% at ss, 7.9 mV against 11.0 mV at
100 ps). With the precharge on during the word-line run the error is 1.56% at
ss and at tt.

5.5 Read-failure sweep set by the phase buffer
----------------------------------------------

The sweep first took the split once the word line had closed, and at 1.15 V
the word line did not close within the run. The kit buffer that drives WLB
sits on VDDA, and at ss, 0 C its output takes about 1.3 ns to fall at 1.15 V
and does not fall at 0.70 V, so the word line opens late or not at all. The
split is now taken at the corner's sense-enable time at every rail. Below
1.15 V the split at sense enable is near zero and the probability is above
0.5, and from 1.15 V upward it is at the model's floor (1.3e-12, where cell
draws beyond 7 sigma count as failures). The lowest rail, 1.12 V, is
interpolated between 1.10 and 1.15 V, so it is set by the word-line timing
and not by the cell's spread or the latch offset. Sense enable also comes
through a kit buffer on VDDA and would come later at a low rail, so this
figure is pessimistic.

5.6 Equaliser fault in the drawn column
---------------------------------------

A first patch left the precharge schematic without a VSS pin and tied the
equaliser gate to the global node 0. LVS then failed, and the extracted nets
lost their names, so the bench found no bl net. In the layout, the first tie
(an li strip to a substrate tap below the precharge well) met a write-stack
data gate and joined the gate to DIN, and the next (a met2 strap over the
gate) met the BL jog below the first cell. The patch now adds a VSS pin to
the precharge block, runs the strap left of the jog to the VSS strip, steps
PCHB over the gate on met3, and LVS of the column matches. Applied to a copy
of the project (``make layout``, then ``signoff sim signoff/kalsa.toml model
--corner tt``, and the same at ss), the model's error is 78.9% at tt (at
400 ps 717.7 mV against 401.3 mV extracted) and 56.0% at ss (386.7 mV against
247.9 mV), against 1.56% at both on the clean column. The extracted split at
200 ps is 33% below the clean column's at tt and 21% below at ss, so the miss
is largest at 400 ps and at sense enable.

6. Sequencer
============

6.1 Read capture does not close in a one-cycle S
------------------------------------------------

With S one cycle long, the sense enable leaves its register on the edge that
opens S, and the restored output must be back in the capture register by the
edge that ends it. The external part of this path was measured at ss on the
extracted column with the kit buffer on VDDA and the return shifters
(schematic) into 5 fF (``signoff sim signoff/kalsa.toml capture --corner
ss``). It takes 1.54 ns, of which 0.18 ns is the buffer, 0.86 ns the column
from SAE to DOUT and 0.49 ns the falling edge of the return shifter. This
leaves 0.46 ns of the 2 ns cycle for the register on each end. In a first
OpenSTA run with ss_n40C_1v60 (no derate, ideal clock), even a dfxtp_4
launching SAE takes 0.69 ns from clock to output, and a dfxtp_1 capturing a
falling DOUT needs 0.43 ns of setup. The path is therefore 0.66 ns short
before the 5% derate and clock skew are counted. S must become two cycles,
which gives the same path 2 ns more.

With S two cycles long and the return shifter as drawn, the external part of
the path is 1.995 ns at ss (buffer 0.185 ns, column 0.869 ns, shifter
0.942 ns, ``signoff sim -j 1 signoff/kalsa.toml capture --corner ss``,
extracted column and shifter). The routed sequencer has 0.585 ns of slack on
the whole path at ss_n40C_1v60 with the 5% derate (``signoff sim
signoff/kalsa.toml seq_flow --corner tt``, OpenRCX parasitics). The SAE
register to its port takes 0.90 ns of it and the return from the DOUT port
through the setup of the capture register 0.43 ns (6.6 and 6.7).

6.2 Reset removal at the slow corner
------------------------------------

The first flow run timed rst_n like the other inputs, with a minimum input
delay of 0. Its removal check into the reset flops failed by 0.52 ns at
ss_n40C_1v60, because a dfrtp_1 needs its reset released 0.99 ns after the
clock there. Every register loads its reset value when req is low, so a
release at any time is safe provided req is low in the cycle in which rst_n
rises. The removal and hold checks of rst_n are now false paths, the
requirement on req is stated in the RTL and in KALSA phase sequencer,
section 2, and recovery stays timed.

6.3 Set flop in the recoded state
---------------------------------

Yosys recoded the two-bit phase register one-hot, with the P bit reset to 1,
so it became a set flop. In the first routed run the worst setup path left
that flop (dfstp_2, 1.52 ns from clock to output at ss_n40C_1v60) and went
through a nand3 and a mux2_4 (0.73 ns) to din, 0.78 ns short of the 2 ns
cycle. A set flop takes about 0.5 ns longer than a reset flop at this corner.
The state is now one flag for each of A, S1 and S2, all reset to 0, and only
the outputs that idle high (wl_b and ready) use set flops.

6.4 Cells mapped at the typical corner
--------------------------------------

The flow maps the logic against the platform's typical Liberty, where a mux2
and the OR gates are quick. At ss_n40C_1v60 a mux2_1 takes 0.86 ns, or3_1
1.03 ns and or4_1 1.47 ns into 5 fF, against 0.20 ns for nand2_1 (OpenSTA on
the kit's Liberty, run by hand). With the flags of 6.3 and mapping against
the slow Liberty, the worst routed path still went through a mux2_4 (0.76 ns,
setup -0.57 ns), and with mux2 removed through an or3_1 (0.86 ns, setup
-0.40 ns). The flow now maps against the slow
Liberty and does not use mux2, or2 to or4, nor3, nor4, and3b or and4b.

6.5 State in the first gate of the word-line decode
---------------------------------------------------

Synthesis does not know that the busy state arrives about 0.5 ns after the
request inputs, so it brought pch_b into the first gate of the decode, an
and4bb (0.75 ns), ahead of a nand2. The routed run missed setup by 0.16 ns at
wl_b, and again by 0.16 ns after a copy of pch_b (wl_busy) was given to the
word lines alone. The request is now decoded in a module that synthesis keeps
apart, so the state meets each decoded line in the last gate. That moved the
worst path to the inputs (addr through the port buffer, 0.25 ns, and an
or2_0, 0.64 ns, setup -0.22 ns). The inputs are now left unbuffered, which
together with 6.4 gives 0.071 ns of setup slack.

6.6 Capture path short with the drawn return shifter
----------------------------------------------------

Drawn and extracted, the return shifter takes 0.94 ns for its falling output
in the capture bench, against 0.49 ns on the schematic, because the falling
edge is its slow one and its wiring slows it further (4.15). The external part
of the capture path grew from 1.54 ns to 1.995 ns at ss, and with the routed
sequencer of 6.5 the whole path was 0.27 ns short of its two cycles at slow
(OpenSTA run by hand on that design's OpenRCX parasitics with the new outside
delay and the derate). rerr and rdata were formed in front of their own
registers (xor2_2 and mux2i_1, 0.67 ns), and sae left through a port buffer
(6.7). The column and its shifter stay as they are. dout and doutb are now
registered bare on every edge, with no gate in front of the D pins, and rdata
and rerr are formed from those registers one edge later, at the end of P. They
are valid one cycle later than before. The bare capture registers have a hold
slack of only 7 ps at fast, which rests on a minimum input delay of 0 for the
pair. The repair did not pad it to its 0.10 ns margin.

6.7 Delay cell as output port buffer
------------------------------------

The flow's placement step buffered every output port, and it chose a
clkdlybuf4s15_1, a clock delay cell that takes 0.43 ns at slow. Repair
resized only the buffers on paths that failed setup, so the two-cycle sae
path kept its delay cell and reached the port 1.80 ns after the clock edge.
It was not needed for hold. At fast the sae port had 0.33 ns of hold slack
with the cell, which took 0.13 ns of it. Each output drives only 5 fF, so the
flow now inserts no port buffers at all, and every output leaves its flop
directly. sae now reaches its pin 1.43 ns after the edge at the clock port,
and the latest phase output (wl_b, from a set flop) 1.92 ns instead of
2.22 ns.

7. Dual-rail comparison
=======================

The entries below come from the benches of the dual-rail comparison
(``bench/dualrail``), run on the schematic by ``make dualrail``.

7.1 Decisions counted before the latch had decided
--------------------------------------------------

The first latch decks of the comparison took the lower output at the end of
each run as the decision, as the offset bench does. At a bitline common mode
of 0.6 V the delay runs then found neither output below half the rail at the
end of the 2 ns window with a 100 mV split, on either rail
(``signoff sim signoff/kalsa.toml dualrail_latch_vdds --corner tt --samples 2
--at cm=0.6,0.8,1.05``). The offset search had still returned a figure, since
it only compares the two outputs. The decks now count a decision only when the
outputs have parted by half the rail before SAE falls, at the ends of the
search (200 mV either way) and at the 100 mV split, and print
``ends_decided`` and ``decided_100mv``. An offset is printed only when both
ends decide, and a delay only when both 100 mV splits decide. At 0.6 V the
ends decide on both rails but no 100 mV split does, so the offset there rests
on outputs that are still parting, and the plot shows it hollow.

7.2 Hand rerun at the wrong common mode
---------------------------------------

To look into 7.1 a copied ``run.sp`` was rerun by hand with its control block
replaced from ``.control`` to the end of the file. That also dropped the
parameter lines that signoff writes after ``.endc``, so ``cm`` fell back to
the deck's own 1.4 V, and the rerun decided within 130 ps of SAEH what the
bench could not decide at 0.6 V. The difference was first taken for a history
effect of the earlier runs in the same deck. Edits to a copied run now keep
every line after ``.endc``. In the same decks a half-rail level made in the
first run's plot was not seen by the second run (``RHS invalid``), as in 2.3,
and is now made before the first ``tran`` and set with ``let const.name``.

7.3 Latch on the array rail remembers the last read
---------------------------------------------------

The single-rail sense bench (``dualrail_sense_vdda``) is the sense bench with
the latch on VDDA, no level shifter and the bitlines precharged to 0.75 VDDA.
At tt both 10 mV decisions that follow a full-split read of the opposite value
came out wrong (``small_split_errors = 2``), while both 100 mV decisions were
right. At ss both 10 mV decisions came out right. The dual-rail sense bench
passes the check at tt and ss. The latch has no inner-node reset (2.5), and
its inner nodes are equalised in P only through the input pair, here with
1.05 V on the gates against a 1.4 V rail. The cause was not isolated further. The
comparison keeps the latch as it is, and a three-quarter-rail design would
need the inner-node reset back, which on the dual-rail latch costs 11 fJ and
40 ps per sense (2.5).

8. Retention rail
=================

The entries below come from the hold static noise margin bench
(``bench/hsnm.sp``), which is the read butterfly with the word line at 0 and
both bitlines at the rail, and from the cell leakage bench
(``bench/cell_leakage.sp``). Both were run on the schematic with 30 samples,
one corner at a time, for example ``signoff sim signoff/kalsa.toml hsnm
--corner fs --samples 30 --at vdd=0.20,0.25,...,0.80``. A margin is the mean
less three sigma of the 30 samples.

8.1 Hold margin of zero in single samples
-----------------------------------------

The first sweep read 0 mV in 9 of 30 samples at tt, 0.65 V, and in some
samples at every higher rail at tt and from 0.75 V at ss, while the other
samples of the same runs gave 256 to 276 mV at 0.65 V. The butterflies of those
samples were whole and normal. The largest-square code in ``kalsa/rsnm.py``
counted a lobe only between two crossings of the curves. In hold both stable
points lie at the ends of the sweeps, where the two curves come within a few
hundred nanovolts of each other and in some samples end without changing
order, so one lobe had a single crossing and was dropped. An end of the common
diagonal range where the curves lie within 1 mV now bounds a lobe as a
crossing does, and a test with such curves was added. The read margins of 300
samples (five corners at 1.32 V, at the corner temperature and at 85 C) were
recomputed from the same sweep files with the old and the new code, with no
difference in any sample.

On a rail where the cell has lost its second state at a corner (0.20 V at ss
and sf, 0.25 V and 0.30 V at fs), all 30 samples give 0 and ``signoff sim``
reports the row as not measured rather than missed. These rails lie far below
the chosen one.

8.2 Hold margin below the row at fs on low rails
------------------------------------------------

The sweep set the retention rail V_RET. The hold margin by rail and corner is
given below in mV, with the corners at their locked temperatures.

=========  ======  ======  ======  ======  ======
V_RET (V)  tt      ss      ff      sf      fs
=========  ======  ======  ======  ======  ======
0.35       85.9    53.7    62.0    10.6    -7.0
0.40       112.9   97.2    90.5    51.8    20.0
0.45       140.2   136.8   119.5   91.4    49.2
0.50       167.8   171.7   149.0   126.0   79.0
0.55       195.7   202.7   178.7   154.9   109.4
0.60       223.7   231.3   208.4   179.5   140.2
0.65       251.4   258.3   237.6   201.6   171.3
=========  ======  ======  ======  ======  ======

From 0.70 V to 0.80 V every corner holds more than 200 mV. The row misses at
fs up to 0.45 V, at sf up to 0.40 V and at ss up to 0.35 V. At fs the slow NMOS and fast PMOS
move the switching point of each half-cell to 0.397 V of a 0.55 V rail
(0.307 V at tt and 0.216 V at sf, sample means), so the lobe on the high side
narrows. The peak gain of the half-cell is 18 to 25 at every corner, so the
skew and not the gain sets the margin. V_RET is 0.55 V, the lowest 50 mV step
that gives about 90 mV or more at the worst corner. It holds 109.4 mV at fs,
49 mV above the row, where 0.50 V would leave 19 mV.

Each process was also run at the other end of the temperature range. None of
these crossings is worse than fs at 85 C, as the table below shows (mV).

=========  ========  ========  ========  ========
V_RET (V)  fs, 0 C   sf, 85 C  ss, 85 C  ff, 0 C
=========  ========  ========  ========  ========
0.45       69.4      143.6     130.4     139.6
0.50       97.4      164.6     158.1     167.9
0.55       126.4     184.6     186.1     196.4
0.60       156.2     203.9     214.3     224.9
=========  ========  ========  ========  ========

The cell's own current from the array rail while it holds data, with the word
line at 0 and the bitlines at the rail, is given below at ff, 85 C (cell
leakage bench, ``--corner ff --at vdd=0.55,1.5``).

==========  ==============  ===============  ==========  ==========
Rail (V)    Rail pin (pA)   Bitlines (pA)    Cell (pA)   16 cells
==========  ==============  ===============  ==========  ==========
0.55        75.3            7.6              82.9        1.33 nA
1.50        165.0           12.1             177.1       2.83 nA
==========  ==============  ===============  ==========  ==========

The off pull-up carries most of it and falls only slowly with the rail
(1.27 nA for 16 cells at 0.50 V and 1.22 nA at 0.45 V), so a lower rail would
buy little leakage. At 0.55 V the sixteen cells take 44% of the 3 nA retention
budget, which leaves 1.67 nA for the periphery on the array rails.

8.3 Retention current not settled in the hold, and larger at fs
---------------------------------------------------------------

In the sleep bench the array rails' current over the second half of the
200 ns hold reads 1.80 nA at ff, 85 C, but -24 to +6.4 nA at the other
corners (``signoff run signoff/kalsa.toml``, sleep bench, extracted column):
at 0 C the nodes of the column are still discharging into the retention rail
when VDDA comes back. In 25 ns windows the ff figure still rose from 1.33 to
2.02 nA across the hold. A copy of the power-up deck held at 0.55 V for 3 us
with VDDS at 0, SLP high and the clock stopped, run by hand outside CI,
settled at 2.28 nA at ff (VDDA 1.67 nA, VDDW 0.61 nA) and at 5.15 nA at fs,
85 C (VDDA 4.17 nA, VDDW 0.98 nA). Printing the drain current of every
device of the extracted column at the end of that run at fs showed the
sixteen cells' off pull-up PMOS at 0.25 nA each, 4.0 of the 4.12 nA from
VDDA; at ff the cell leakage bench gives 83 pA a cell. The fs models pair
fast PMOS with slow NMOS, and the off pull-up leaks three times as much as
at ff. retention_leakage stands at ff, 85 C as the architecture sets it, and
is met there settled too. At fs it is not: the cell's pull-up sets the
figure, and a longer pull-up would change the cell under the locked read
rows. Nothing was changed, and the fs figure is given in the datasheet.

8.4 Pull-up lengthened for the retention current
------------------------------------------------

With the pull-up at 0.42/0.20 um the sixteen cells drew 4.04 nA at fs and
1.33 nA at ff, 85 C, 0.55 V, against a retention budget of 2 nA for every
supply that stays up (8.3). The aim for the cells was about 0.3 nA at both
corners. The cell leakage bench (``signoff sim signoff/kalsa.toml
cell_leakage --corner ff,fs --at vdd=0.55``, schematic) gave the currents
below for sixteen cells, with the pull-up 0.42 um wide and of the length
given.

==========  ========  ========
L (um)      fs (nA)   ff (nA)
==========  ========  ========
0.20        4.04      1.33
0.25        1.10      0.48
0.26        0.80      0.38
0.27        0.59      0.31
0.28        0.44      0.26
0.29        0.33      0.23
0.30        0.25      0.21
==========  ========  ========

Every length below 0.30 um missed the aim at fs. The pull-up is now
0.42/0.30 um. The width stays at the kit's smallest pfet_01v8 bin, because a
wider device only leaks more. At ff the pass gates now carry 7.6 pA a cell
from the bitlines, more than half of the 0.21 nA, so a still longer pull-up
would buy little there.

The weaker pull-up lowers the switching point of every half-cell at 0.55 V,
from 0.397 to 0.350 V at fs, from 0.307 to 0.264 V at tt and from 0.216 to
0.181 V at sf (means of 30 samples). This centres fs, but moves sf and ss
further below mid-rail, so their hold margins moved the wrong way. The
margins before and after are given below in mV (``signoff sim
signoff/kalsa.toml rsnm hsnm``, the rows' own settings, schematic, mean less
three sigma of 30 samples).

=====================  ======  ======  ======  ======  ======  =========
Row                    tt      ss      ff      sf      fs      sf, 85 C
=====================  ======  ======  ======  ======  ======  =========
Hold, 0.55 V, L 0.20   195.7   202.7   178.7   154.9   109.4
Hold, 0.55 V, L 0.30   208.7   179.9   205.9   118.1   158.5
Read, 1.32 V, L 0.20   292.7   290.3   290.3   250.6   322.9   259.0
Read, 1.32 V, L 0.30   280.1   281.2   274.2   240.6   310.9   246.2
=====================  ======  ======  ======  ======  ======  =========

sf is now the worst hold corner at 118.1 mV, 8.7 mV above the old worst at
fs. A wider pull-up would raise the sf switching point again, but only by
giving back leakage in proportion, and the margin is twice the row, so no
change was made for it. The read margin fell 9 to 16 mV at every corner for
the same reason and stays four times the row.

The crossings of 8.2 at the other end of the temperature range now hold
177.9 mV at fs, 0 C, 157.6 mV at sf, 85 C, 209.0 mV at ss, 85 C and
201.6 mV at ff, 0 C (``hsnm --at temp=0 --at vdd=0.55``, and ``temp=85``),
so sf at 0 C, a locked corner, stays the worst.

The pull-ups were redrawn with their source contact on the shared rail
contact, as before, and the longer gate growing toward the storage node,
where the PMOS column of the cell has room. The gate poly from each
pull-down is widened to the pull-up's length, and an li strap joins the
moved drain to its storage node. The pitch stays 2.84 um and the column's
area 995.6 um2, and ``signoff run signoff/kalsa_column.toml --only drc,lvs``
passed on the first layout.

The extracted column benches at 1.32 V gave the figures below before and
after the change (``signoff sim signoff/kalsa.toml write``, ``read --corner
ss --samples 0``, ``function --corner fs,sf`` and ``model --corner ss,sf``).
The write is slightly faster against the weaker pull-up, and the read path
does not see the pull-up.

=================================  ==========  ==========
Figure                             L 0.20      L 0.30
=================================  ==========  ==========
write_time, tt (ns)                0.245       0.241
write_time, ss (ns)                0.308       0.306
write_time, ff (ns)                0.203       0.198
write_time, sf (ns)                0.242       0.242
write_time, fs (ns)                0.291       0.276
write_time_mismatch, ss (ns)       0.343       0.332
read_access, ss (ns)               1.515       1.514
bitline_split, ss (mV)             1016.0      1016.9
function, fs and sf (bits)         32, 32      32, 32
model_split, ss (%)                1.556       1.555
model_split, sf (%)                1.780       1.777
=================================  ==========  ==========

The current of the array rails in the same runs is given below (``signoff
sim signoff/kalsa.toml sleep --corner ff,fs`` and ``leakage --corner ff``,
extracted). The sleep figure is still taken over the 200 ns hold of 8.3,
which has not settled, but it fell by 1.12 nA at ff and 3.79 nA at fs,
exactly what the cell leakage bench predicts for sixteen cells.

=====================================  ==========  ==========
Figure                                 L 0.20      L 0.30
=====================================  ==========  ==========
retention_leakage, ff, 0.55 V (nA)     1.80        0.68
retention_leakage, fs, 0.55 V (nA)     4.55        0.76
standby_leakage, ff, 1.5 V (nA)        7.03        4.53
=====================================  ==========  ==========

8.5 Return shifters off across the retention rail
-------------------------------------------------

In sleep the column holds DOUT and DOUTB at V_RET, so the input inverter PMOS
XMPI of each return shifter stands off with the retention rail across it.
At 0.42/0.15 um the two shifters drew 1.81 nA from VRET at ff, 85 C and
4.31 nA at fs (``signoff sim signoff/kalsa.toml retention_blocks --corner fs
--at vdd=0.55`` on the netlists before the change). A deck of single
pfet_01v8 devices, run by hand at fs, 85 C with 0.55 V across them and the
gate at the source, gave the off-current per device below in pA.

==========  ==========  ==========  ==========  ==========
W (um)      L = 0.15    L = 0.20    L = 0.25    L = 0.30
==========  ==========  ==========  ==========  ==========
0.42        2202        251         67.2        14.1
0.84        3129        99.2        7.17        2.08
1.25        3196        50.4        3.54        1.55
==========  ==========  ==========  ==========  ==========

Narrow devices leak far more per device at L = 0.20 and 0.25 um than the
wide ones of 9.2, so a longer channel alone is not enough at 0.42 um. XMPI is
now 1.25/0.25 um, as tall as the input pair of row 1 in the column, so it
costs the column no height. The two shifters draw 4.05 pA at ff and 7.08 pA
at fs (``retention_blocks``, both corners). A deck of the shifter alone,
driven by a restore buffer and run by hand at ss on the schematic with the
extracted wiring of inb and upb (1.8 and 3.45 fF) added as capacitors, gave a
falling output 48 ps faster with 1.25/0.25 um and 45 ps slower with
0.84/0.25 um than with 0.42/0.15 um.

The first cut missed on the read capture path. The shifter's falling output
took 0.865 ns against 0.909 ns, but the outside delay of the capture path
grew from 2.201 to 2.215 ns (``signoff sim signoff/kalsa.toml capture
--corner ss``, extracted). The level shifter inside the column is the same
cell, so the longer XMPI also loads SAE, which the kit's weak isolation cell
drives. SAE reached the column 42 ps later (iso_ns 0.335 to 0.377 ns) and the
sense took 16 ps longer (sense_ns 0.958 to 0.973 ns). The fix is in 8.6.

8.6 Return shifter wiring on its capture edge
---------------------------------------------

The return shifter drawn alone carried its internal nets on met3 tracks in
a 3.9 um channel, with 3.45 fF of wiring on upb, 1.82 fF on inb and 1.57 fF
on up (extracted netlist of kalsa_lshift). It is now drawn like the sense
path: each NMOS stands with its drain contact under that of its PMOS, joined
in met2, and the nets run on three met1 rows in a 1.54 um channel, with XMH
at the right end and its VDDA gate on one met3 track over the PMOS. The
wiring fell to 2.30 fF on upb, 1.31 fF on inb and 1.19 fF on up, and the
cell from 102.5 to 65.9 um2. The first drawing stood the columns 0.55 um
apart and failed Magic's licon.9 + psdm.5a twice (``signoff run
signoff/kalsa_column.toml --only drc,lvs``): a gate contact 0.165 um from the
P-diffusion of the column to its left, against 0.235 um. The columns now
stand 0.65 um apart.

The capture path at ss is given below in ns (``capture --corner ss``,
extracted, before the change and with both changes).

===========  ========  ========
Figure       Before    After
===========  ========  ========
iso_ns       0.335     0.377
sense_ns     0.958     0.972
shift_ns     0.909     0.761
return_ns    2.201     2.110
slew_ns      0.111     0.104
wl_open_ns   0.508     0.526
wl_close_ns  0.858     0.960
===========  ========  ========

The outside delay is 92 ps shorter and the shifter 148 ps faster. SAE still
reaches the column 42 ps later, which the sequencer's word-line budget takes
as sae_pin_ns. The schematic sense delay rose from 359.3 to 363.6 ps at tt
and from 509.8 to 518.2 ps at ss (``sense --corner tt --schematic``, and
ss), and the sense_rail_first rows stand at 0.00014% and 0.0020 uA at ff
(``lshift_novdda --corner ff``, 0.0018 uA before).

8.7 Word-line drivers off across the retention rail
---------------------------------------------------

In sleep each word-line driver holds WLB at V_RET, so its PMOS (7.0/0.20 um,
two fingers) stands off across the retention rail. The sixteen drew 0.59 nA
from VDDW at ff and 0.90 nA at fs, 85 C (``retention_blocks --corner fs --at
vdd=0.55``, before the change). At L = 0.25 um a 3.5 um finger leaks 3.7 pA
at fs against 31.7 pA at L = 0.20 um, and at L = 0.22 and 0.23 um it still
leaks 10.3 and 6.8 pA, so that sixteen drivers of the same drive would draw
0.33 and 0.21 nA at fs. Kept at 7.0 um, L = 0.25 um slowed the word line's
10 to 90% rise at sf from 433 to 616 ps. In two fingers the drive of
7.0/0.20 um needs 11 um (426 ps), which would widen the driver and the column
by 2 um (a copy of the wldrv deck with the driver's sizes varied, run by
hand at sf). The PMOS is now 10.5/0.25 um in three fingers of the old width,
with one drain on the word line and one on a strip below, so the driver
keeps its width and the row its pitch. The sixteen drivers draw 0.074 nA at
ff and 0.120 nA at fs (``retention_blocks``).

The word line's rise at sf is 430 ps in the wldrv bench (433 ps before), and
the architecture's budget of 300 ps was not met before either. The line in
that bench carries the extracted load of the other columns. In the drawn
column, where a kit inv_2 drives WLB, WL15 rises in 414 ps at sf against
407 ps before (``read --corner sf``, from its waveform file), because the
wider gate slows WLB. At L = 0.25 um even 14 um of PMOS in two fingers left
345 ps in the copied deck. The wider gate costs elsewhere too. The fall at sf
grew from 190 to 214 ps in the wldrv bench and from 190 to 221 ps in the
column, the word line closes 0.10 ns later at ss through its kit inverter
(wl_close_ns above), and the read energy at tt rose from 0.343 to 0.364 pJ,
with the WLB charge from 19.0 to 28.2 fC and the VDDW charge from 74.2 to
79.5 fC (``energy --corner tt``, extracted).

The locked rows of the read and write benches are given below before and
after both changes (``read`` and ``write`` at each corner, 1.32 V,
extracted, nominal sample). The function bench reads 32 bits at sf.

=========  ===============  ===============  ===============
Corner     read_access      bitline_split    write_time
           (ns)             (mV)             (ns)
=========  ===============  ===============  ===============
tt         1.360 / 1.356    1201 / 1203      0.245 / 0.242
ss         1.515 / 1.519    1016 / 1020      0.308 / 0.306
ff         1.244 / 1.243    1303 / 1300      0.203 / 0.200
sf         1.377 / 1.383    1118 / 1120      0.242 / 0.239
fs         1.472 / 1.456    1038 / 1031      0.291 / 0.286
=========  ===============  ===============  ===============

The drivers' well taps first stood where the lower drain now is. Moved down
to 0.6 um below it, they lay 0.175 um from the well edge at the bottom and
top of the array, and Magic's diff/tap.10 failed 16 times (``signoff run
signoff/kalsa_column.toml --only drc,lvs``). They now stand 0.33 um from the
row edge.

A copy of the sleep bench's deck held at V_RET for 3 us with VDDS at 0, SLP
high and the clock stopped, run by hand outside CI on the extracted column
with both changes, gave the currents below in nA, each averaged over the last
quarter of the hold.

=========  ======  ======  ======  ======  ======
Corner     VDDA    VDDW    VBUF    VRET    Total
=========  ======  ======  ======  ======  ======
ff, 85 C   1.719   0.093   0.176   0.005   1.99
fs, 85 C   4.192   0.147   -0.128  0.008   4.22
=========  ======  ======  ======  ======  ======

VDDW and VRET are within their share at both corners. VDDA is still the
sixteen cells' pull-ups (8.3). The VBUF figure at fs is negative and was
not looked into, since the interface cells lie outside these blocks.

8.8 Interface nodes still discharging at 0 C after 2 us
-------------------------------------------------------

With the hold lengthened to 2 us and every supply held at V_RET counted
(``signoff sim signoff/kalsa.toml sleep --corner ff,ss``, extracted column
before the retention repairs), the ff figure settled within 1.2% between the
third and last quarters (4.41 nA: VDDA 1.71, VDDW 0.61, VBUF 0.27, VRET
1.81 nA). At ss the supplies delivered -0.74 nA over the last quarter. VBUF
still took charge back from the interface in 250 ns windows (-41, -15, -8.7,
-5.9, -4.3, -3.2, -2.5 and -2.0 nA across the hold), falling about as one over
time. The kit's hvt PMOS that hold the WLB pins and the other isolated inputs
high are below threshold at 0.55 V and 0 C, and each pin with its word-line
driver's gates discharges through them from the operating rail for several
microseconds. The first cut of the figure script refused a current that was
not positive, which voided the whole sleep bench at ss. The figure is now
printed with its sign at every corner, the retention rows stand at the two
85 C corners where leakage is largest, and signoff fails a figure that meets
its maximum only by being negative. The 0 C figures are not a leakage and are
given in the datasheet as found.

8.9 Retention current still rising at fs at the end of the hold
----------------------------------------------------------------

With every retention repair in place, a 3 us hold gave 1.019 nA at ff and
0.887 nA at fs over its last quarter, but the change from the third quarter
was 9.15% at fs, just inside the 10% row (``signoff run
signoff/kalsa.toml``, sleep bench, extracted column). In 250 ns windows the
fs total still rose by 0.021 to 0.030 nA a window at the end, VDDA from 0.359
to 0.414 nA and VBUF from 0.15 to 0.34 nA. A copy of the fs deck that saved
every node, run by hand, showed nodes left floating in sleep still below
ground 3 us into the hold and coming back slowly: the header node of each
restore buffer (-0.28 V at 1 us into the run, -0.15 V at 3.2 us), SAEH
(-0.20 to -0.14 V), the write driver's inner node on the BLB side, and in the
harness the outputs of the sequencer's buffers on VDDS (-0.15 to -0.12 V).
Each is a junction in a well or on a substrate whose rail steps down in sleep
entry, and it is coupled below ground by the step and then leaks back. The
supplies' currents follow those nodes. The hold is now 4 us, with the step
limit raised from 500 ps to 2 ns over its quiet length (1.020 against
1.019 nA and 0.887 against 0.887 nA for the 3 us hold, ``signoff sim
signoff/kalsa.toml sleep --corner ff,fs``), which gives 1.056 nA at ff and
0.957 nA at fs, settled to 4.2% and 8.6%. No node was given a keeper, so the
figure at fs still rises slowly, and the datasheet gives it as the current at
the end of a 4 us hold.

9. Restore buffer in sleep
==========================

9.1 Both outputs low with the sense rail off
--------------------------------------------

With VDDS at 0 the latch outputs fall to about 0 V. In each restore buffer
XMP1 then pulls mid up, DOUT falls, and the second-stage PMOS (L = 0.15 um)
stands off across the full rail. Both outputs sat at 0 V and the array rails
drew 9.3 nA at ff, 85 C, 1.5 V against 4.7 nA with VDDS up (design review,
F1). A schematic column deck run by hand, with the phase inputs idle and
every cell given an .ic, gave 9.32 nA and 4.70 nA. The fix makes the first
stage a NOR of IN and SLP. XMPS in series with XMP1 cuts the pull-up in sleep
and XMNS holds mid low, whatever the latch outputs do. In the same deck with
SLP high and VDDS at 0 the column draws 4.64 nA at 1.5 V and 2.15 nA at 0.6 V
(4.02 nA at 0.6 V with SLP low), with DOUT and DOUTB at the rail. The buffer
pair alone draws 63.7 pA at 0.6 V and 145 pA at 1.5 V with every input level
(``signoff sim signoff/kalsa.toml rbuf_sleep --corner ff --at vdd=0.6``).

9.2 Sleep header slowed the read
--------------------------------

XMPS must be off in sleep with the retention rail across it. At L = 0.15 um a
pfet_01v8 leaks 3.3 nA/um at ff, 85 C, 0.6 V, and at L = 0.25 um 1.7 pA/um,
so XMPS uses L = 0.25 um. As first drawn, at the width of XMP1, it added
87 ps to the sense delay at tt. Its drop lowers the source of XMP1 while IN is
still falling through the region where XMP1 barely conducts. Widening XMP1
to 2.0 um gained nothing, and XMPS between XMP1 and mid was worse, because its
drain then loads mid. Even an ideal header left 6 ps at tt and 10 ps at ss
and 0.7 fJ from the XMNS drain on mid. The fix widens XMPS to 12 um in eight
fingers, draws XMP1 in two fingers on one drain and lets XMN1 and XMNS share
their drain contact. The sense delay and energy of each trial are given
below (``signoff sim signoff/kalsa.toml sense``, schematic, trial sizes in
the buffer netlist).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Buffer
     - tt (ps)
     - ss (ps)
     - tt (fJ)
   * - Two inverters, no sleep input
     - 419.6
     - 613.1
     - 217.4
   * - XMPS 1.5 um over XMP1
     - 506.8
     - 772.5
     - 218.2
   * - XMPS 3 um over XMP1
     - 465.6
     - 697.1
     - 218.2
   * - XMPS 3 um between XMP1 and mid
     - 571.6
     - 874.1
     - 227.0
   * - XMPS 6 um over XMP1
     - 444.7
     - 659.2
     - 218.1
   * - XMPS 12 um, XMP1 in two fingers, shared NMOS drain
     - 426.8
     - 626.4
     - 217.3

9.3 Rule errors around the headers
----------------------------------

Three layouts of the headers failed DRC in ``signoff run
signoff/kalsa_column.toml --only drc,lvs``. With the headers over the VDDA
rail, both decks flagged nwell.2a (8 each) against the latch's VDDS well, and
Magic hvi.5 (3). As in 4.3, the generator draws the well of a multi-finger
device under L = 0.26 um 0.5 um past the gate ends, over its gate contacts.
The row was lowered by that margin and the drawn well covers the
generator's. Moving the headers by half a contact pitch then put the P-row
tap beside a header gate contact (li.3 and licon.14), and the tap moved
between the headers. With the headers under the ground rail, the XMNS gate
drops ended 0.11 um above the headers' own gate contacts (li.3, li.c2), and a
VDDA tap lay 0.095 um inside the header well (diff/tap.10). The SLP strip
now sits 0.75 um above the headers and the well reaches 0.9 um past them.

9.4 Extracted access slowed by the header row
---------------------------------------------

With the headers standing over the VDDA rail, OUT and OUTB crossed the header
row on their way down to the first gates. On the extracted column they
gained 0.66 fF and 0.57 fF of coupling to VDDA, the header node and SLP, and
mid gained 0.2 fF from the SLP track in the channel. Read access at 1.32 V
rose 28 ps at tt, 41 ps at ss and 18 ps at ff against 2.347, 2.326 and
2.351 ns before (``signoff run -j 1 signoff/kalsa_column.toml``), about twice
what the sense bench predicts, and the extracted read energy at tt rose from
0.3419 to 0.3433 pJ (``signoff sim signoff/kalsa.toml energy --corner tt``).
Moving the headers so that OUT and OUTB cross over gates, and the SLP track
to minimum width, won back 3 ps. The headers now stand under the ground rail
on a VDDA rail of their own, so OUT and OUTB keep their length, and the SLP
strip runs under the ground rail. Access is now 2.365, 2.355 and 2.361 ns
(18, 29 and 10 ps over before) and the read energy 0.3425 pJ, 0.6 fJ over
before. What remains on OUT is 0.11 fF to VDDA and 0.10 fF to the header node
around the two-finger XMP1. The column grew from 956.2 to 995.6 um2.

9.5 Word lines follow the array rail while it ramps from 0
----------------------------------------------------------

With VDDA ramping from 0 in 100 ns, VDDS at 0 and SLP high, every word line
rose with the rail to 223 to 301 mV before VDDA reached 90% of its rail
(power_up.ramp_wordline_mv, five corners). Below about 0.5 V the kit cells'
pull-ups on the interface cannot hold WLB at the rail, and each word-line
driver is a subthreshold divider between its PMOS and NMOS. The lines fall
back to 0.010 to 0.016% of VDDA once it is up. The cells hold no data while
the rail first comes up, and a return from V_RET (0.55 V) stays above that
level, where the sleep bench finds the highest word line at 1.3% of VDDA. The
array_rail_first rows therefore count from VDDA at 90%, and the bench prints
the ramp's own peak in mV apart. No design change was made.

10. Sequencer host timing and word-line order
=============================================

The entries below come from the command bench ``seq_flow`` (``python3 -m
kalsa.seqflow``) after the host inputs were registered and the word lines
moved to the falling edge, with a 50 ps setup and 20 ps hold clock
uncertainty. Slack is at ss_n40C_1v60 with the 5% derate unless a corner is
named.

10.1 Falling-edge word-line register behind a reset decode register
-------------------------------------------------------------------

In the first run the decoded line was held in reset flops (dfrtp_1) and
inverted into wl_b, which synthesis mapped to dfstp_1 on a local clock
inverter. The path from the decode register to wl_b has half a cycle, and
missed setup by 0.14 ns (dfrtp_1 0.95 ns into 17 fF, inverter 0.17 ns, setup
0.21 ns). wl_b reached its port 1.41 ns after its clock pin and missed the
0.19 ns output budget by 0.92 ns, and the recovery of rst_n into the wl_b
registers, also half a cycle, missed by 0.71 ns. At ss a kit flop and the
setup of the next one fill the 1.0 ns half cycle on their own (a native
negative-edge dfrtn_1 needs 0.50 ns of setup). The decode register is now
row_b, a dfxtp_1 holding the active-low line with no reset and no gate
after it (0.12 ns of slack), and rst_n must stay low over one rising edge.
The word line is budgeted against sae, which leaves half a cycle after it,
and a closing word line gets one more cycle, because no kit register reaches
the port within half a cycle less the 0.19 ns buffer. The wl_b registers load
all ones from reset until two rising edges after the release, so their
recovery is not timed.

10.2 Register outputs loaded by the request decode
--------------------------------------------------

With the inputs registered bare, the 4-to-16 decode and the busy term
followed the input registers. req_q (dfrtp_1, 0.98 ns into 20 fF) went
through four gates into the decode register and missed by 1.02 ns, and the
flow's repair stopped at -0.26 ns. The address is now registered as two
one-of-four groups, the low one empty without req, and req and we are
registered together as write_q. With one gate and the busy term left, the
miss fell to 0.25 ns, on pch_b (dfrtp_2, 1.00 ns into 22 fF) into we_col.

10.3 Busy state shared by the port and the next-state logic
-----------------------------------------------------------

pch_b drove its port and the next state of ready, we_col and din, and
wl_busy drove all sixteen word-line gates through a buffer. With the clock
uncertainty added, several one- and two-gate paths missed by 0.07 to
0.25 ns. A register busy now carries the next-state logic and pch_b only its
port, and wl_busy is split in two. The worst path (one wl_busy copy, 1.00 ns
into 23 fF, nor2b_4 and nand2_1 into row_b) still missed by 7 ps. Two more
attempts were worse: four copies of wl_busy with one decode gate a line kept
apart (-0.32 ns) and placement density 0.8 (-0.11 ns), both because
placement left longer wires on the decode.

Four more runs followed, each a full ``seq_flow``:

* A copy of wl_busy without reset, loaded from busy's next state, missed by
  11 ps (busy, nor2b and o21bai into the copy).
* busy alone gating the decode, row_b taking the line and busy in one gate,
  missed by 0.18 ns: busy then loaded sixteen gates through a buf_6, and the
  worst path ran into we_col.
* The high address group gated with busy's next state, so that a line is
  selected only in the cycle before A, missed by 0.10 ns (busy, nand2b_4 and
  and4_1 into addr_high_q).
* Four wl_busy copies, line 4 h + l gated by copy (h + l) mod 4, so that no
  copy meets one address group on two lines and synthesis keeps one nand3b a
  line, met on the decode. The worst path moved to busy into we_col
  (-0.04 ns): busy loaded phase_a, its own loop, ready, we_col and din
  through a shared nor2b_4 and a buf_4. A third reset copy for ready, we_col
  and din moved the load onto req_q and missed by 0.34 ns, and a tighter ABC
  target (1000 ps) left the netlist as it was.

The cause in every case is the reset flop: dfrtp_1 falls 0.75 ns after the
clock into 4 fF at ss_n40C_1v60, and a dfxtp_1 0.58 ns. With 0.37 ns of
setup and 50 ps of uncertainty, two gates and any load beyond a few pins do
not fit in the 2 ns cycle. The fix keeps the four diagonal wl_busy copies
and adds busy_o, a dfxtp_1 loaded with busy's next state, which drives
ready, we_col and din. It has its reset value from the first rising edge in
reset on, which the reset rule of the sequencer section already asks for.
sequencer_setup is met with 3.9 ps and sequencer_hold with 0.090 ns.

10.4 Hold of the bare capture registers under clock uncertainty
---------------------------------------------------------------

With 20 ps of hold uncertainty, dout_q and doutb_q missed hold by 0.03 ns at
slow and 0.02 ns at fast, on a minimum input delay of 0 for dout and doutb.
The pair moves only after sae or pch_b leaves its register, no sooner than a
dfrtp_1 at ff_n40C_1v95 (0.199 ns less the early derate), so the minimum is
now 0.15 ns, and the worst hold slack is 0.09 ns at fast (wdata into
wdata_q).

10.5 Word line opened with the sense enable through the OR isolation cell
-------------------------------------------------------------------------

With the sleep mode the phase buffers became the kit's input isolation
cells, and each active-low word line passed lpflow_inputiso1p_1 (X = A or
SLEEP) so that SLP held WLB high. Moved to the falling edge in A, the word
line then opened at the same time as the sense enable: in ``signoff sim -j 1
signoff/kalsa.toml read --corner ss`` WL15 crossed 50% 1.48 ns after the
sequencer's wl_b fell, WLB15 alone 1.1 ns after it, and the split at SAEH was
118 mV against 1152 mV before. Seven of the ten mismatch samples found no
word-line edge inside the measurement window. In a run of the cell alone into
one word-line driver at ss, 1.32 V, 0 C, WL rose 1.43 ns after its input
fell, against 0.72 ns through a buf_2. The cell is a NOR of two series
0.42 um hvt PMOS and an inverter, and its falling output waits for that NOR
to rise; every OR-type isolation cell in the kit (inputiso1p, inputiso1n)
has the same stack. The AND-type cell lpflow_inputiso0p_1 rises through one
output PMOS. The fix makes the sequencer's word lines active high, from
reset flops, through lpflow_inputiso0p_1 and a kit inv_2 on VDDA onto WLB, so
that SLP still holds WLB high and the opening edge is the cell's fast one:
0.508 ns from the port to WLB at ss (capture bench), 0.78 ns to WL 50% in the
run of the cell alone. A sequencer without supply now gives a low word line,
which the inverter turns into a closed one.

10.6 Falling-edge reset flop without room for its setup
-------------------------------------------------------

With the word lines active high, synthesis mapped them to the kit's
falling-edge reset flop dfrtn_1, which needs 0.446 ns of setup at slow, and
the half-cycle path from row missed by 0.17 ns, with the capture return path
at -0.002 ns after the outside delay grew to 2.202 ns through the isolation
cell. dfrtn_* is now kept out of synthesis, so the word lines map to dfrtp_1
on a local clock inverter (0.36 ns of setup, with the inverter's delay on the
capture clock), and the dout budget for the part from the sae register to
its port went from 1.20 to 1.10 ns, still above the 0.93 ns it stands for.
sequencer_setup is met with 8.9 ps, sequencer_hold with 0.093 ns, and the
whole capture path has 0.20 ns.

10.7 Planted ungated word line not seen by the power-up bench
-------------------------------------------------------------

With the word lines active high, the planted fault fault_sleep_wordline_open
(the last word line's isolation cell with its SLEEP pin on ground) left
array_rail_first_wordline at 0.0097% of VDDA at ff (``signoff sim -j 1
signoff/kalsa.toml power_up --corner ff`` on a patched copy), and the full
``signoff run`` reported it not caught. A sequencer without supply now
drives its word lines low, so an ungated cell still passes a closed line,
and the bench never drove a phase input active while SLP was high. SLP must
hold the word lines, WE and SAE off whatever the phase inputs do, so the
power-up bench now releases rst_n with SLP still high and the sequencer
writes the last cell before SLP falls. The row then reads 0.0097% on the
column and 103% with the fault.

10.8 Blocked-write current of either sign
-----------------------------------------

The first cut of blocked_write_current was the mean of the VDDA and VDDW
current from A of the blocked write to the end of its S2. On the column it
read -0.0088 to 0.0152 uA at the five corners (``signoff sim
signoff/kalsa.toml power_up``), negative at fs, where a row with a lone
maximum fails a negative figure. The mean is a few picoamperes of leakage and
of nodes still settling after VDDS came up, beside the coupling of the
sequencer's edges. Its bare peak read 1.43 uA at ff and 1.06 uA at fs, set by
spikes of some tens of picoseconds at the clock edges. The figure is now the
highest 1 ns mean of the current, 0.198 uA at ff and 0.122 uA at fs, against
59 to 177 uA at the five corners with the planted ungated WE (mean over the
write, patched copy). The window also ran 0.8 ns short of WE at the column,
whose phases lag their edges by up to 1.25 ns in the sleep harness, and now
runs to the fall of SLP.

