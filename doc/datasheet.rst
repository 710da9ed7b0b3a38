.. ==============================================================================
.. datasheet.rst  KALSA dual-rail SRAM column datasheet
.. ==============================================================================

==================================
KALSA dual-rail SRAM column
==================================

1. Design
=========

KALSA is one column of a low-power SRAM for the packet buffer of a 2.4 GHz
radio SoC on SKY130. Sixteen 6T cells sit on a scaled array rail VDDA (1.32 to
1.5 V). The bitlines precharge to the full array rail, and a cross-coupled
sense latch on its own higher rail VDDS (1.71 to 1.89 V) reads them through
the gates of its input pair, so it draws no bitline current. A level shifter
lifts the sense enable from VDDA to VDDS, and two restore buffers bring the
latch outputs back to the array level, each driving 20 fF. Each buffer is a
NOR of the latch output and SLP followed by an inverter, where the
specification names two inverters: with the sense rail off the latch outputs
fall to 0 V, and the NOR holds DOUT and DOUTB high in sleep instead of leaving
the output PMOS off across the rail (section 3.1). A sequencer on VDDS
(section 7) turns a clock and a request into the column's phases and
registers the read data, and an error model (section 6) predicts the bitline
split and the read-failure probability. A sleep input SLP from the
always-on domain lets the sense rail and the sequencer be switched off while
the array keeps its data on a lowered rail (section 3.1). Section 5 sets the sense rail
against the usual precharge to three quarters of VDDA.

Every device is ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8``.
The column is hand-written SPICE, drawn by one Magic script from the kit's
device generators together with the word-line load of the fifteen other
columns, and extracted for every column bench. The blocks and their
connection are shown below.

::

          VDDA                                                        VDDS
   PCHB ---[kalsa_precharge: precharge + equalise]
                |  BL    BLB
   WLB0 -[kalsa_wldrv]-WL0--[kalsa_bitcell 0]--> WL0 pin (15 other columns)
    ...                        ...
   WLB15-[kalsa_wldrv]-WL15-[kalsa_bitcell 15]-> WL15 pin
   WE, DIN --[kalsa_wdrv] on BL, BLB
   SAE --[kalsa_lshift VDDA->VDDS]-- SAEH --[kalsa_latch, BL/BLB on gates]
                                            OUTB (BL side)   OUT (BLB side)
                                                |                 |
                        DOUTB <-[kalsa_rbuf]----+                 +----[kalsa_rbuf]-> DOUT

The word-line drivers run from their own pin VDDW, which is tied to VDDA in
use, so that their supply charge can be measured apart.

2. Pins
=======

The pins of ``kalsa_column`` are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 56

   * - Pin
     - Direction
     - Rail
     - Function
   * - PCHB
     - in
     - VDDA
     - precharge and equalise, active low
   * - WLB0 to WLB15
     - in
     - VDDA
     - word-line driver inputs, active low
   * - WL0 to WL15
     - inout
     - VDDA
     - word lines, carrying the load of the other columns
   * - WE
     - in
     - VDDA
     - write enable, active high
   * - DIN
     - in
     - VDDA
     - write data
   * - SAE
     - in
     - VDDA
     - sense enable, active high
   * - SLP
     - in
     - VDDA
     - sleep, active high, from the always-on domain; holds DOUT and DOUTB
       high (section 3.1)
   * - DOUT, DOUTB
     - out
     - VDDA
     - restored read data, idle high, one falls in a read
   * - VDDA
     - supply
     -
     - array rail, 1.32 to 1.5 V
   * - VDDW
     - supply
     -
     - word-line driver rail, tied to VDDA
   * - VDDS
     - supply
     -
     - sense rail, 1.71 to 1.89 V
   * - VSS
     - ground
     -
     -

3. Operation and timing
=======================

A 500 MHz clock (2 ns cycle) gives every operation three phases: P
(precharge) and A (access) of one cycle each, and S (sense) of two cycles, S1
and S2. An operation therefore takes four cycles (8 ns). Every phase but the
word line changes on the rising clock edge, and the word line opens on the
falling edge in A and closes on the falling edge in S1. The column idles in
P. The phases are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 36 12 13 13 13 13

   * - Signal
     - Active
     - P
     - A
     - S1
     - S2
   * - PCHB (precharge and equalise)
     - low
     - on
     - off
     - off
     - off
   * - WLB[n] (word-line driver input)
     - low
     - off
     - second half
     - first half
     - off
   * - WE with DIN (write)
     - high
     - off
     - write
     - write
     - write
   * - SAE (sense enable)
     - high
     - off
     - off
     - read
     - read
   * - DOUT, DOUTB captured
     -
     -
     -
     -
     - end of S2

S takes two cycles because the restored outputs must return through level
shifters to the registers that capture them, which one cycle does not allow
at ss (KALSA design failures, sections 6.1 and 6.6). The sequencer registers
DOUT and DOUTB on the edge that closes S2 and gives out rdata and rerr on the
next edge, one cycle later, whether or not the column stays in P. ready is
high from the edge that closes S2, one cycle before rdata is valid.

Half a cycle into A, after the precharge has been released, one word line
opens and the selected cell discharges one bitline. The word line closes
half a cycle after the edge that raises SAE, so the low bitline goes on
falling while the latch decides, which only adds to the split. The order of
the precharge release and the word line is set by the clock: PCHB reaches
90% 1.09 to 1.17 ns before the word line reaches 10% at every corner
(read.pch_wl_gap_ns, row pch_wl_gap, section 4). The latch output on the
side of the higher bitline falls, so a stored 0 (cell node ``q`` low)
discharges BL and DOUT falls, and a stored 1 makes DOUTB fall. Both outputs
idle high while the latch is reset in P and A.

In a write, DIN is presented with WE on the edge that opens A and held through
the following P. Data launched on the edge that ends a write reaches the
write driver before its stack gates fall and pulls the other bitline at the
start of precharge (KALSA design failures, section 1.4).

The latch has no reset device on its inner nodes and relies on the precharge
of both bitlines in P to clear its last decision. The sense bench reads the
opposite value with a full split first, and a 10 mV decision must then come
out right (KALSA design failures, section 2.5).

3.1 Power modes and sequences
-----------------------------

The column has two power modes. In operation both rails are up and SLP is
low. In sleep the sense rail VDDS and the sequencer are off, SLP is high, and
the array rails VDDA and VDDW may drop to the retention rail V_RET = 0.55 V.
SLP comes from the always-on domain at the array level. In the column it
holds DOUT and DOUTB high through the NOR first stage of each restore buffer,
so that neither buffer is left with its output PMOS off when the latch outputs
fall with VDDS. The phases reach the column through the kit's input isolation
cells on VDDA (lpflow_inputiso0p_1, X = A and not SLEEP), one a phase, with a
kit inv_2 after each word line's cell onto its active-low WLB pin. With SLP
high they hold PCHB low (precharge on), WE, DIN and SAE low and every WLB
high, whatever the sequencer's outputs do and whether VDDS is up or not. The
isolation cells and inverters belong to the interface: they are placed with
the column, drawn from the kit's layout, and every column bench simulates
them with the kit's layout and its capacitance.

VDDW is tied to VDDA in sleep as in operation, so it drops to V_RET with it,
and its current is counted in the retention current. The word-line drivers'
PMOS are long enough that sixteen of them draw about a tenth of a nanoampere
there (KALSA design failures, section 8.7), so no switch of its own is needed.

V_RET is the lowest 50 mV step that keeps the hold margin of the cell at
least 60 mV with room at every corner (KALSA design failures, sections 8.2
and 8.4). With the cell's pull-ups at 0.42/0.30 um the margin at 0.55 V is
118 mV at sf, the worst corner (hold_snm_retention, section 3.1 table). At
0.50 V the sweep gives 82.5 mV at sf, 22.5 mV above the row, and 130 mV at fs
(``signoff sim signoff/kalsa.toml hsnm --corner fs,sf,ss --at
vdd=0.45,0.50``, schematic, 30 samples); with the earlier 0.20 um pull-ups it
gave 79 mV at fs, 19 mV above the row. A lower rail would save little,
because the off devices of each cell carry most of its leakage and their
current falls only slowly with the rail.

Sleep is entered from P with no request pending, and the sleep bench takes
the steps below, times from the end of the last operation:

1. rst_n falls on the first falling clock edge (1 ns), and SLP rises
   (2 ns).
2. VDDS ramps to 0 in 100 ns (from 4 ns), and the clock stops low until
   VDDS is back up.
3. VDDA and VDDW ramp to V_RET in 100 ns (from 106 ns) and are held there
   for 3 us.
4. VDDA and VDDW ramp back to the operating rail (from 3206 ns).
5. VDDS ramps up with rst_n low (from 3308 ns), and the clock runs again
   once it is up (3408 ns).
6. SLP falls (3410 ns), and rst_n rises at 3413 ns with req low.

Either supply may come up first. With VDDS up and VDDA off, a VDDA-gated hold
in the level shifter keeps SAEH low (the sense_rail_first rows). With VDDA up
and VDDS off, SLP must be high from the start, and the isolation cells keep
every word line closed (the array_rail_first rows). SLP must stay high until
VDDS is up and the sequencer has been held in reset over one rising edge. It
may stay high longer: a request made while it is high runs in the sequencer
but reaches no word line, WE or SAE. The power-up bench checks this by
releasing rst_n at 249 ns with SLP high and writing the last cell, and SLP
falls at 262 ns. Over that write, from its A phase to the fall of SLP, WE and
SAE stay below 0.3% of VDDA and the array rails draw at most 0.19 uA in any
nanosecond (the blocked_write rows), where a WE isolation cell left ungated
raises WE to the rail and draws 59 to 177 uA (KALSA design failures, section
10.8). The earlier rule that forbade switching VDDS off while VDDA is up is
withdrawn.

While VDDA itself ramps up from 0, below about 0.5 V the kit cells' pull-ups
cannot hold WLB at the rail and each word-line driver is a subthreshold
divider, so a word line follows the rail part of the way: it peaks at 223 to
301 mV before VDDA reaches 90% of its rail (power_up.ramp_wordline_mv, the
five corners). The cells hold no data at that point. The array_rail_first
rows count from VDDA at 90%, and a ramp from V_RET back to the operating rail
is inside the sleep bench's word-line window, which counts from SLP rising
to the release of rst_n.

The figures of the sleep mode are rows of the project's own, listed in the
table below with their benches. Each sleep and power-up bench runs the
extracted column with the sequencer in Icarus, its outputs passed through kit
buf_2 cells on VDDS so that they fall with the sense rail. The figures are
from the same ``signoff run`` as section 4.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 12 8 8 8 8 8

   * - Row (bench)
     - Netlist
     - Unit
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - sleep_function, reads after the sleep (sleep)
     - extracted
     - bits
     - at least 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - sleep_function_registered, rerr low (sleep)
     - extracted
     - bits
     - at least 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - sleep_wordline_peak, share of VDDA at that instant (sleep)
     - extracted
     - %
     - at most 10
     - 2.97
     - 4.79
     - 1.40
     - 1.32
     - 3.01
   * - retention_leakage, every supply at V_RET, VDDS off, last quarter of the hold (sleep)
     - extracted
     - nA
     - at most 2
     -
     -
     - 1.02
     -
     - 0.95
   * - retention_settled, third quarter to last, share of the last (sleep)
     - extracted
     - %
     - at most 10
     -
     -
     - 5.2
     -
     - 9.4
   * - hold_snm_retention, WL low, 30 samples, mean less 3 sigma (hsnm)
     - schematic
     - mV
     - at least 60
     - 209
     - 180
     - 206
     - 118
     - 158
   * - array_rail_first_wordline, share of VDDA (power_up)
     - extracted
     - %
     - at most 10
     - 0.013
     - 0.016
     - 0.011
     - 0.012
     - 0.019
   * - array_rail_first_current, static I(VDDA) and I(VDDW) (power_up)
     - extracted
     - uA
     - at most 1
     -
     -
     - 0.028
     -
     - 0.026
   * - blocked_write_enable_peak, WE and SAE, share of VDDA at that instant (power_up)
     - extracted
     - %
     - at most 10
     - 0.29
     - 0.27
     - 0.29
     - 0.30
     - 0.18
   * - blocked_write_current, highest 1 ns mean of I(VDDA) and I(VDDW) (power_up)
     - extracted
     - uA
     - at most 1
     -
     -
     - 0.19
     -
     - 0.11
   * - power_up.ramp_wordline_mv, VDDA below 90%, no row (power_up)
     - extracted
     - mV
     - 
     - 271
     - 300
     - 230
     - 253
     - 259

The retention current counts every supply that stays up in sleep, averaged
over the last quarter of the 4 us hold: VDDA, VDDW, which stays tied to VDDA,
VBUF, the supply of the interface cells, and VRET, the return shifters' array
side. Its parts by supply are given below in nA from the same run (sleep
bench, extracted). They came down from 4.44 nA at ff and 9.78 nA at fs, 85 C
(a 3 us hold of the column before the repair, run by hand outside CI) with
the cell's pull-ups at 0.42/0.30 um, the return shifters' input PMOS at
1.25/0.25 um and the word-line drivers' PMOS at 10.5/0.25 um (KALSA design
failures, sections 8.4 to 8.7).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - VDDA
     - VDDW
     - VBUF
     - VRET
     - Total
   * - ff, 85 C
     - 0.584
     - 0.093
     - 0.341
     - 0.004
     - 1.021
   * - fs, 85 C
     - 0.432
     - 0.147
     - 0.364
     - 0.007
     - 0.950
   * - tt, 27 C
     - 0.363
     - 0.026
     - 0.038
     - 0.002
     - 0.429

The figure is not fully settled at fs: it changes by 9.4% from the third
quarter of the hold to the last, against the 10% row, because nodes left
floating in sleep (the restore buffers' header nodes, SAEH and the
sequencer's buffer outputs on VDDS) are coupled below ground by the rail
steps of sleep entry and come back slowly (KALSA design failures, section
8.9). At 0 C those nodes and the interface cells' pins are still coming
back at the end of the hold, and the supplies read -0.58 nA at sf and
-0.003 nA at ss, so no retention figure is given there; the cells' own
leakage is far below that at 85 C. The hold margins are those of the cell
with both bitlines at the rail and the word line at 0, the worse lobe of the
two. For comparison, OpenRAM's sky130 1 kB macro gives about 1.16 nW a bit of
leakage at tt, 1.8 V in its Liberty, with no retention mode, against about
35 pW a bit here at ff, 85 C, 0.55 V.

4. Electrical characteristics
=============================

The locked corners are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Process
     - VDDA (V)
     - VDDS (V)
     - Temp (C)
     - R and C
   * - tt
     - tt
     - 1.40
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.32
     - 1.71
     - 0
     - high
   * - ff
     - ff
     - 1.50
     - 1.89
     - 85
     - low
   * - sf
     - sf
     - 1.32
     - 1.71
     - 0
     - typical
   * - fs
     - fs
     - 1.32
     - 1.71
     - 85
     - typical

In the kit's model library sf holds fast NMOS with slow PMOS and fs the
reverse. The rows of the specification are given below from one ``signoff
run`` of both configurations (``make signoff``) on a fresh clone of the
project. Rows marked extracted simulate the drawn column, word-line load and
return shifters as Magic extracts them, with the kit's interface cells
(buffers, isolation cells and inverters) from the kit's layout and the
sequencer in Icarus through d_cosim. Rows marked schematic simulate one block
alone. Read access, write and read SNM are taken with the array at 1.32 V,
and the other rows at the supplies of each corner. The function_typical row
is the tt entry of the function row, and the last three lines carry no row
and are taken at 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 28 10 11 12 7 7 7 7 7

   * - Row (bench)
     - Netlist
     - Unit
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - function (function)
     - extracted
     - bits
     - at least 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - function_registered (function)
     - extracted
     - bits
     - at least 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - read_access (read)
     - extracted
     - ns
     - at most 4.0
     - 1.44
     - 1.58
     - 1.36
     - 1.44
     - 1.49
   * - bitline_split (read)
     - extracted
     - mV
     - at least 100
     - 1202
     - 1054
     - 1300
     - 1126
     - 1049
   * - write_time (write)
     - extracted
     - ns
     - at most 1.5
     - 0.24
     - 0.30
     - 0.20
     - 0.24
     - 0.27
   * - read_snm, 30 samples, mean less 3 sigma (rsnm)
     - schematic
     - mV
     - at least 60
     - 280
     - 281
     - 274
     - 241
     - 311
   * - latch_offset, 40 samples, sigma (offset)
     - schematic
     - mV
     - at most 15
     - 8.59
     - 
     - 
     - 
     - 
   * - read_energy, whole read (energy)
     - extracted
     - pJ
     - at most 0.4
     - 0.389
     - 
     - 
     - 
     - 
   * - model_split (model)
     - model against extracted
     - %
     - at most 15
     - 1.56
     - 1.55
     - 1.55
     - 1.77
     - 1.42
   * - standby_leakage, stretch (leakage)
     - extracted
     - nA
     - at most 50
     - 
     - 
     - 3.18
     - 
     - 
   * - model_vmin, stretch (model)
     - model
     - V
     - at most 1.25
     - 
     - 1.12
     - 
     - 
     - 
   * - read.sense_ns, SAE to restored output (read)
     - extracted
     - ns
     - 
     - 0.77
     - 1.00
     - 0.62
     - 0.83
     - 0.78
   * - read.pch_wl_gap_ns, PCHB 90% to WL 10% (read)
     - extracted
     - ns
     - 
     - 1.18
     - 1.18
     - 1.16
     - 1.13
     - 1.21
   * - read.clock_to_dout_ns, edge that opens A to DOUT 50% (read)
     - extracted
     - ns
     - 
     - 4.01
     - 4.39
     - 3.79
     - 4.15
     - 4.02

Read access runs from WL 50% to the falling output at 50%. At the
sequencer's slow corner the word line leaves its port 0.96 ns after the
falling edge in A and reaches WLB 0.53 ns later through its isolation cell
and inverter, and SAE leaves 0.95 ns after the edge that opens S1, so access
is about half a cycle plus the sense path. It fell from 2.20 to 2.49 ns to
1.33 to 1.52 ns when the word line moved from the edge that opens A to the
falling edge in A, because its starting point moved half a cycle later while
SAE still comes on the S1 edge. It is now 1.36 to 1.58 ns, because the
sense-enable shifter's reset device XMPF slows the sense path by up to 58 ps
(section 4.1). The column did not become faster, and read latency did not
improve: from the edge that opens A to DOUT 50% a read takes 3.79 to 4.39 ns
at 1.32 V (read.clock_to_dout_ns, in the table above at 1.32 V), and the sequencer registers DOUT and DOUTB on the edge that closes
S2, 6 ns after that edge. The word line closes half a cycle
after SAE rises. The sequencer's rows stand at one corner and are given in
section 7. model_split is passed by signoff with a note that the model bench
simulates four leaf blocks (bitcell, word-line driver, latch and restore
buffer) from their SPICE netlists with no layout extracted, and its table
marks the row met on the schematic. The split the model is compared with is
the extracted column's.

The rows of the project's own come from the same run and are given below.
The rows of the sleep mode are given in section 3.1.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 18 14

   * - Row, conditions (bench)
     - Netlist
     - Corner
     - Limit
     - Figure
   * - read_snm_sf_hot, 85 C, 1.32 V, 30 samples (rsnm)
     - schematic
     - sf
     - at least 60 mV
     - 246 mV
   * - read_access_mismatch, 10 samples, every sample (read)
     - extracted
     - ss
     - at most 4.0 ns
     - 1.60 ns
   * - bitline_split_mismatch, 10 samples, every sample (read)
     - extracted
     - ss
     - at least 100 mV
     - 982 mV
   * - write_time_mismatch, 10 samples, every sample (write)
     - extracted
     - ss
     - at most 1.5 ns
     - 0.32 ns
   * - sense_rail_first_enable, VDDA at 0 (lshift_novdda)
     - schematic
     - ff
     - SAEH at most 10% of VDDS
     - 0.00014%
   * - sense_rail_first_current, VDDA at 0 (lshift_novdda)
     - schematic
     - ff
     - at most 1 uA
     - 2.0 nA
   * - pch_wl_gap, every operation (read)
     - extracted
     - all five
     - at least 0 ns
     - 1.13 ns (sf)
   * - function_fast_sequencer, fast clock-to-output table (function_fast)
     - extracted
     - ff
     - at least 32 bits
     - 32 bits
   * - function_fast_sequencer_registered, rerr low (function_fast)
     - extracted
     - ff
     - at least 32 bits
     - 32 bits
   * - read_energy_single, one read between a write and an idle slot (energy)
     - extracted
     - tt
     - at most 0.4 pJ
     - 0.388 pJ

The standby leakage and the model's lowest rail are stretch rows, printed by
sign-off, and gate nothing.

4.1 Read energy
---------------

The read energy counts both rails of the column, the whole word-line driver
and the charge into its input WLB, over the whole of one read. A read's
bitlines, latch and restored output come back in the precharge cycle of the
next operation, and DOUT or DOUTB is back at 50% 1.9 to 3.7 ns after the edge
that opens that P, after the next edge that opens A. The energy bench
therefore counts a single read, made after a write, from 0.5 ns after its A
edge to 0.5 ns after the A edge two slots later, across the idle slot that
follows it (energy.single_read_pj, 0.388 pJ), and a read that follows a read
from 0.5 ns after its A edge to 0.5 ns after the next one, which holds the
restore of the read before it in place of its own
(energy.back_to_back_read_pj, 0.389 pJ). read_energy takes the larger. The
charges of that read at tt from the same run are given below (energy bench,
extracted).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Supply
     - Figure
     - Charge per read
   * - VDDA, array
     - energy.vdda_fc
     - 82.5 fC
   * - VDDW, word-line drivers
     - energy.vddw_fc
     - 79.5 fC
   * - VDDS, sense rail
     - energy.vdds_fc
     - 68.3 fC
   * - WLB, driver input
     - energy.wlb_fc
     - 28.1 fC

A copy of that run with a probe on every VDDA device outside the cells, run
by hand, puts 39.1 fC of the VDDA charge in the restore of DOUT or DOUTB (20
fF, the return shifter's input and the output's own wiring), 30.1 fC in the
precharge and 7.7 fC in the restore buffer's first stage. SAE and PCHB fall
on the same edge. The sense-enable shifter raises upb straight from SAE
through XMPF, so SAEH falls 0.19 ns after SAE at tt (0.27 ns at ss),
before the precharge has lifted the discharged bitline past its input
device's threshold. Without XMPF, SAEH fell 0.49 ns after SAE, the latch
drained its inner node through the tail while the bitline rose, and the
reset recharged it from VDDS, which took the read to 0.412 pJ (KALSA design
failures, section 2.8). XMPF's gate sits 0.4 to 0.57 V below its VDDS source
while SAE is high in S, where it passes up to 0.5 uA against XMN1 at 85 C.
The return shifters' inputs idle high, so they are the cell without XMPF
(kalsa_rshift). Charges on the phase inputs other than WLB come from the
interface cells' supply and are not counted.

5. Dual-rail sensing against three-quarter-rail precharge
=========================================================

The column precharges its bitlines to the full array rail and runs the sense
latch on VDDS, so the input pair sees the bitlines near VDDA with a large
overdrive. The usual alternative precharges the bitlines to three quarters of
the rail (0.75 VDDA) and runs the latch on VDDA, with no level shifter. The
two schemes were set against each other with the project's own blocks on the
schematic. The three-quarter-rail scheme reuses ``kalsa_latch``,
``kalsa_rbuf`` and ``kalsa_precharge`` unchanged, with the latch and its
enable on VDDA and the precharge devices fed from a 0.75 VDDA rail, so it is
not a design sized for that scheme.

Every figure in this section comes from one run of ``make dualrail``
(``python3 -m kalsa.dualrail``), schematic, which took 628 s of CPU (608 s
user, 19 s system) and 331 s of wall time on two cores. It runs the benches
below through ``signoff sim signoff/kalsa.toml BENCH -j 2`` at tt and at ss,
with ``--schematic`` for every bench and ``--samples 20`` for the latch
benches, and writes ``build/dualrail/summary.txt``,
``build/dualrail/latch.csv`` and the plot below. The committed plot was
redrawn from the same runs with ``--reduce-only`` after its labels moved.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Contents
   * - dualrail_latch_vdds
     - Latch on VDDS behind the level shifter, SAE from a kit buffer on VDDA,
       18 fF bitlines through 10 kohm, restore buffers into 20 fF
   * - dualrail_latch_vdda
     - The same latch on VDDA, its enable taken straight from the kit buffer
   * - dualrail_bitline
     - Precharge on a rail of 1.0 or 0.75 VDDA, sixteen cells, word-line
       driver and load, idle write driver, latch gates, and the extracted
       bitline wiring (12.6 and 11.2 fF)
   * - sense
     - The project's sense bench, dual-rail sense path
   * - dualrail_sense_vdda
     - The sense bench with the latch on VDDA, no level shifter and the
       bitlines precharged to 0.75 VDDA

5.1 Offset and delay against common mode
----------------------------------------

The latch offset is found by bisection on a split held symmetric about the
bitline common mode, over plus and minus 200 mV in ten steps (0.4 mV). The
delay runs split the pair by 100 mV about the common mode, in both polarities,
and time SAE at 50% of VDDA to the restored output at 50% of VDDA. A decision
counts only when the latch outputs have parted by half their rail before SAE
falls, within 2 ns (one clock cycle). Each point holds the same 20 fixed seeds
(samples 1 to 20 of signoff's draw) at tt. The offset sigma, the mean and
slowest delay over the 20 seeds and the mean delay of the latch alone (SAEH
to latch output at half its rail) are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 17 17 16

   * - Latch rail
     - Bitlines (V)
     - Offset sigma (mV)
     - SAE to output, mean (ps)
     - SAE to output, slowest (ps)
     - Latch alone, mean (ps)
   * - VDDS 1.8 V
     - 0.60
     - 7.64
     - no decision
     - no decision
     - no decision
   * - VDDS 1.8 V
     - 0.80
     - 7.82
     - 773.8
     - 826.6
     - 389.2
   * - VDDS 1.8 V
     - 1.05
     - 8.13
     - 423.7
     - 444.6
     - 161.3
   * - VDDS 1.8 V
     - 1.20
     - 8.65
     - 381.2
     - 398.5
     - 131.2
   * - VDDS 1.8 V
     - 1.40
     - 10.01
     - 368.0
     - 383.2
     - 120.5
   * - VDDA 1.4 V
     - 0.60
     - 20.17
     - no decision
     - no decision
     - no decision
   * - VDDA 1.4 V
     - 0.80
     - 5.08
     - 613.6
     - 639.9
     - 408.0
   * - VDDA 1.4 V
     - 1.05
     - 5.28
     - 357.7
     - 368.1
     - 196.6
   * - VDDA 1.4 V
     - 1.20
     - 6.83
     - 342.8
     - 352.6
     - 182.5
   * - VDDA 1.4 V
     - 1.40
     - 16.90
     - 370.9
     - 393.3
     - 196.6

The same figures are plotted below. At 0.6 V no seed decides a 100 mV split
within 2 ns on either rail. The search ends (200 mV) still decide there, so the
offset at 0.6 V rests on outputs that are still parting and is drawn hollow.

.. image:: dual_rail.png
   :alt: Latch offset sigma and delay against bitline common mode, tt

On VDDS the offset sigma stays between 7.6 and 10.0 mV from 0.6 to 1.4 V, and
the delay falls as the common mode rises. The latch alone is faster on VDDS
(120.5 ps at 1.4 V against 196.6 ps on VDDA at 1.05 V), but the level shifter
takes about 100 ps of that back, and at each scheme's working point the path
from SAE to the restored output takes 368.0 ps (dual rail) against 357.7 ps
(three-quarter rail). At its working point the latch on VDDA has the lower
offset sigma, 5.28 mV against 10.01 mV. With full-rail bitlines on a latch on
VDDA, the third combination, the sigma rises to 16.90 mV. The latch_offset row
of section 4 holds the higher bitline at VDDA and the lower one below it and
takes 40 seeds, so its 9.16 mV differs from the 10.01 mV here.

At ss (VDDA 1.32 V, VDDS 1.71 V, 0 C) only the working point of each scheme
was run, with the same 20 seeds. The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 17 17 16

   * - Latch rail
     - Bitlines (V)
     - Offset sigma (mV)
     - SAE to output, mean (ps)
     - SAE to output, slowest (ps)
     - Latch alone, mean (ps)
   * - VDDS 1.71 V
     - 1.32
     - 9.31
     - 517.2
     - 547.0
     - 147.1
   * - VDDA 1.32 V
     - 0.99
     - 5.10
     - 540.6
     - 559.4
     - 282.2

5.2 Bitline energy and restore
------------------------------

The bitline bench reads a stored 0 twice at 2 ns a phase and takes the charge
drawn from the precharge rail over the P, A and S cycles that restore the
first read. This is the charge of both precharge devices and the equaliser, so
it covers the discharged bitline and the dip of the other one. The bitline
discharges to ground in A in both schemes, so the charge scales with the
precharge level. The energy from an ideal 0.75 VDDA supply is the charge times
0.75 VDDA. A linear regulator from VDDA draws the same charge from VDDA, so
the energy is the charge times VDDA, and its own bias current and area come on
top and are not counted. No such regulator is part of the project. The restore
is timed from PCHB at 50% to BL within 10 mV of its level, and the bench runs
on with PCHB low past the end of P to time a slow restore. The figures per
read are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 15 15 14

   * - Corner
     - Precharge level (V)
     - Charge (fC)
     - Energy, ideal (fJ)
     - Energy, linear (fJ)
     - Restore (ps)
     - BL at the next read (V)
   * - tt
     - 1.40
     - 32.76
     - 45.86
     - 45.86
     - 545
     - 1.400
   * - tt
     - 1.05
     - 24.99
     - 26.24
     - 34.98
     - 1227
     - 1.049
   * - ss
     - 1.32
     - 31.55
     - 41.64
     - 41.64
     - 841
     - 1.320
   * - ss
     - 0.99
     - 17.84
     - 17.66
     - 23.54
     - 3419
     - 0.651

The column's PMOS precharge restores the bitline much more slowly from a 0.75
VDDA rail, because its gate drive falls with the rail. At ss it takes 3.4 ns
against the 2 ns of P. BL is still 345 mV short of its level at the end of P,
and it starts the next read at 0.65 V. The charge at ss and 0.99 V is lower
for the same reason, since the bitline is not restored in full.

5.3 Sense-path energy
---------------------

The sense benches take the energy of one sense at a 100 mV split from all
rails over a full cycle, with the bitlines driven from sources, so the
bitline charge of 5.2 is not in them. The figures per sense are given below,
with the delay from SAE to the restored output at 50% of VDDA.

.. list-table::
   :header-rows: 1
   :widths: 26 10 16 16 16 16

   * - Sense path (bench)
     - Corner
     - Energy (fJ)
     - of which VDDS (fJ)
     - Level shifter (fJ)
     - Delay (ps)
   * - dual rail (sense)
     - tt
     - 170.07
     - 97.94
     - 45.62
     - 352.1
   * - latch on VDDA (dualrail_sense_vdda)
     - tt
     - 97.24
     -
     -
     - 380.5
   * - dual rail (sense)
     - ss
     - 149.28
     - 85.72
     - 40.76
     - 496.5
   * - latch on VDDA (dualrail_sense_vdda)
     - ss
     - 83.00
     -
     -
     - 500.0

The dual-rail sense path draws 72.8 fJ more per sense at tt than the latch on
VDDA. Of the dual-rail figure, the level shifter takes 45.62 fJ and the latch
56.47 fJ, against 30.20 fJ for the latch on VDDA. With the bitline energy of
5.2, one read at tt costs 215.9 fJ in the dual-rail scheme against 123.5 fJ
(ideal 0.75 VDDA supply) or 132.2 fJ (linear regulator) in the
three-quarter-rail scheme, on the schematic and without the word line.

The sense bench also checks that a 10 mV split after a full-split read of the
opposite value decides right. The dual-rail path passes at tt and ss. The
latch on VDDA with 0.75 VDDA bitlines fails both polarities at tt and passes
at ss (KALSA design failures, section 7.3).

5.4 The choice
--------------

On these runs the three-quarter-rail scheme reads with less energy at tt
(123.5 to 132.2 fJ against 215.9 fJ), half the offset sigma (5.28 against
10.01 mV) and a delay within 30 ps of the dual-rail path, so the dual-rail
latch does not take a smaller offset from its higher rail. The dual-rail
scheme keeps the column's precharge within P at both corners run (841 ps at ss
against 3.4 ns), needs no 0.75 VDDA supply, and its latch clears its last
decision in P, which the latch on VDDA does not at tt. A three-quarter-rail
column would need a stronger precharge or an NMOS precharge to close P at ss,
a 0.75 VDDA supply, and the latch's inner-node reset back, and none of these
was designed or run here. The dual-rail design also needs the VDDS rail and
its level shifter.

6. Error model
==============

The error model (``kalsa/model.py``) predicts the bitline split of a read and
the read-failure probability of a bit from block runs at each corner. It
integrates both bitlines of a read of a stored 0,

.. math::

   (C_{BL} + C_c)\,\frac{dV_{BL}}{dt} - C_c\,\frac{dV_{BLB}}{dt}
       = -I_{low}(V_{BL}, V_{WL}(t)) + I_{push,BL}(t) - I_{kick,BL}(t)

   (C_{BLB} + C_c)\,\frac{dV_{BLB}}{dt} - C_c\,\frac{dV_{BL}}{dt}
       = -I_{high}(V_{BLB}, V_{WL}(t)) + I_{push,BLB}(t) - I_{kick,BLB}(t)

with each line's own motion at the precharge release added. The cell
currents come from DC tables of the bitcell against bitline and word-line
voltage, the word-line waveform and the charge it pushes into each line from
the extracted word-line driver into its drawn load, the bitline capacitance
and the coupling between the bitlines from the extracted column, and the
kickback from a run of the latch. A read fails when the split at sense
enable, with the cell's current spread, falls below the latch offset plus
noise. The latch offset sigma comes from seeded offset searches and the latch
noise from ``.noise``, which is an estimate because ngspice has no periodic
noise analysis. Every parameter is made by the model bench itself at the
corner (``signoff sim signoff/kalsa.toml model --corner CORNER``), and KALSA
design failures, section 5, lists each block run.

The same bench reads the extracted column with its own bench sources (one
P, A and S sequence) and compares the split at 100, 200 and 400 ps after WL
50% and at sense enable. The largest error at each corner is given below,
with the splits (model and extracted) and the latch parameters from the
same runs, which are those of the ``signoff run`` of section 4.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - model_split, largest error (%), limit 15
     - 1.56
     - 1.56
     - 1.57
     - 1.78
     - 1.43
   * - Split at 100 ps, model / extracted (mV)
     - 68.7 / 67.9
     - 11.0 / 11.0
     - 163.1 / 161.0
     - 38.1 / 37.6
     - 39.7 / 39.3
   * - Split at sense enable, model / extracted (mV)
     - 1239 / 1236
     - 1168 / 1161
     - 1327 / 1325
     - 1155 / 1149
     - 1182 / 1178
   * - Latch offset sigma, 8 seeds (mV)
     - 7.74
     - 7.75
     - 8.12
     - 7.54
     - 7.98
   * - Latch noise from .noise, estimate (mV rms)
     - 2.90
     - 2.39
     - 3.97
     - 2.66
     - 3.08

Sign-off reports model_split as passed, with a note that the model bench
simulates four leaf blocks (bitcell, word-line driver, latch and restore
buffer) from their schematics for its parameters, because they have no layout
of their own. The split it is compared with is the extracted column's, and
the bench prints which netlist it read. The split at ss is plotted below against
time, model and extracted (``make model-plots``). After sense enable the
model's kickback goes about 110 mV deeper than the extracted column's, which
lies after the last comparison instant.

.. image:: model_split_ss.png
   :alt: Bitline split against time at ss, model and extracted column

At ss the bench sweeps VDDA from 0.70 to 1.50 V with block runs at each rail
and prints the lowest rail with a read-failure probability under 1e-6 a bit.
Rails below 1.32 V lie outside the supply range and are extrapolated from
block runs at those rails. The figure is 1.12 V (model, stretch row
model_vmin, limit 1.25 V). It is set by the kit buffer on VDDA that drives the
word-line driver, which at ss, 0 C barely switches below 1.15 V, and not by
the cell spread or the latch offset. Above 1.15 V the probability lies at the
model's floor (1.3e-12, where draws beyond 7 sigma count as failures), and
sense enable is taken at the corner's own time at every rail, so the figure
is pessimistic.

.. image:: read_failure_ss.png
   :alt: Read-failure probability against VDDA at ss

7. Sequencer
============

The sequencer (``rtl/kalsa_seq.sv``, SystemVerilog) turns a clock and a
request into the phases of section 3 and registers the read data that comes
back. It runs on the sense rail, because at ss_n40C_1v28 one kit register
alone would take more than the 2 ns cycle. Each phase output reaches the
column through a kit input isolation cell on VDDA, and each word line through
that cell and a kit inv_2 onto its active-low WLB (section 3.1). DOUT and
DOUTB return through two kalsa_rshift cells, the sense-enable shifter
without its reset device XMPF, drawn alone for this purpose.
Its ports, phases and flow settings are given in KALSA phase sequencer,
sections 1 to 5. The interface seen by the host is listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir
     - Function
   * - clk, rst_n
     - in
     - 500 MHz clock, asynchronous reset (active low, held over one rising
       edge at least, req low in the cycle in which it is released)
   * - req, we, addr[3:0], wdata
     - in
     - request, registered on every rising edge; a request registered while
       ready is high opens A on the next edge, so it takes one cycle more
       than the phases themselves
   * - rdata, rerr
     - out
     - read data and read error (both or neither output fell), given out one
       cycle after the edge that closes S2, and held to the same point after
       the next read
   * - ready
     - out
     - high in P, when a request can be taken

Every output is a register. The column benches run the sequencer in Icarus
through d_cosim, with each output late by the routed sequencer's own
clock-to-output at its slow corner for each edge, less the clock-tree
latency that its capture registers see as well (0.82 to 1.03 ns, used at
every corner), and the function_fast bench with its earliest clock-to-output
at the fast corner (0.22 to 0.27 ns). The testbench and the flow give the
figures below (``signoff run signoff/kalsa.toml``, benches seq_bench and
seq_flow). The flow is the kit's stock OpenROAD flow for sky130hd, with
CORNERS slow and fast from ss_n40C_1v60 and ff_n40C_1v95, a 2 ns clock with
50 ps of setup and 20 ps of hold uncertainty, and a 5% derate early and late
on cells and nets. The host inputs are budgeted at a kit dfxtp_1's clock to
output at ss_n40C_1v60 plus 0.10 ns of wire.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Figure
     - Value
     - Row
   * - seq_bench.errors, against the reference model
     - 0
     - sequencer_bench, at most 0
   * - seq_bench.checked_cycles
     - 4000
     - sequencer_checks, at least 1000
   * - seq_bench.unknown_outputs after reset
     - 0
     - sequencer_reset, at most 0
   * - seq_flow.setup_slack_ns, worst of both corners
     - 0.0089 ns
     - sequencer_setup, at least 0
   * - seq_flow.hold_slack_ns, worst of both corners
     - 0.0934 ns
     - sequencer_hold, at least 0
   * - seq_flow.route_violations
     - 0
     - sequencer_routing, at most 0
   * - seq_flow.capture_slack_ns, SAE out to DOUT back, slow
     - 0.201 ns
     -

The capture path leaves on the edge that opens S1 and is captured on the
edge that closes S2. Its part outside the sequencer was measured at ss on the
extracted column with the drawn return shifters (``signoff sim
signoff/kalsa.toml capture --corner ss``): 0.335 ns in the isolation cell,
0.958 ns from SAE to DOUT and 0.909 ns in the return shifter, whose falling
output is its slow edge (KALSA design failures, section 4.15). The
constraints take that 2.202 ns and add 5%. With the shifters' longer input
PMOS, the return shifter redrawn for the retention current and the
sense-enable shifter's reset device XMPF (KALSA design failures, section
2.8), the same bench gives 0.401, 1.005 and 0.761 ns, 2.168 ns in all, and
the word line reaches WLB in 0.526 ns against 0.508 ns, which together leave
the word line 22 ps more than its budget (KALSA design failures, section
8.6). The constraints keep the earlier, longer figures. The setup slack is
small: the worst
setup path is the half cycle from the word-line decode register into the
word-line register on the falling edge, and the worst hold path runs from
wdata into its register at the fast corner (KALSA phase sequencer, section
6).

8. Layout
=========

The column is drawn by ``layout/kalsa_column.tcl`` in Magic from the kit's
device generators, and ``make layout`` writes it with the word-line load of
the fifteen other columns as GDS. The word-line drivers stand at
the left of the sixteen cells, and the precharge, write driver, sense latch,
level shifter and restore buffers below them. The picture below is made by
``make plots`` from that GDS.

.. image:: layout.png
   :alt: Layout of the KALSA column

The figures of the drawn cells are given below, from the column's analog
configuration in the ``signoff run`` of section 4 and from KALSA design
failures, section 4.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Area of the column
     - 996 um2
   * - Cell pitch along the bitline
     - 2.84 um
   * - Extracted wiring capacitance, whole column
     - 225 fF
   * - Bitline wiring, BL and BLB
     - 12.6 and 11.2 fF
   * - Bitline width and spacing in the array
     - 0.14 um wide, 1.2 um apart
   * - DRC, kit's KLayout deck and Magic's full rules
     - zero errors
   * - LVS, column, word-line load and return shifter
     - match
   * - Word-line load, area and extracted wiring
     - 254 um2, 26.7 fF
   * - Return shifter (kalsa_rshift drawn alone), area and extracted wiring
     - 66 um2, 11.6 fF

The cells are stacked in mirrored pairs, with guard rings off and shared taps.
Each pass gate keeps its own storage-node contact 0.34 um from the
pull-down's, which sets the 2.84 um pitch. Bitlines run on met2 and word lines
on met1. The sense path is three rows: the input pair and tail under the
bitlines, the cross-coupled NMOS below them with their inner-node contacts
straight under those of the pair, and the PMOS row facing the NMOS across one
output channel. The level shifter takes the left end of the NMOS and PMOS
rows, and the restore buffers stand below the PMOS row. The shifter's reset
device XMPF shares the upb contact of XMP1, and its gate runs straight up to
that of XMN1 on SAE, so that upb carries 0.2 fF more wiring than before it
(2.1 fF). No net of the sense
path uses met3 or met4. The input pair is drawn as single units, A B B A, and
both inner nodes carry the same wiring (1.55 and 1.70 fF), because a
difference there offsets the latch whatever the device matching. Extraction is
capacitance only.

The return shifter is kalsa_rshift drawn alone in one row pair, each NMOS
with its drain contact under that of its PMOS, and its internal nets on three
met1 rows in a 1.54 um channel. Its falling output, which the column does
not time, takes 0.76 ns at ss extracted (capture bench), against 0.91 ns as
first drawn with met3 tracks (KALSA design failures, sections 4.15 and 8.6).
The sequencer's capture path is closed with the earlier figure.

The word-line load adds 31.5 fC of VDDW charge per read. A row of fifteen
cells extracted on its own carries 25.6 fF of word-line wiring against 22.0 fF
in the load, so the load understates the array slightly.

9. Unmet and pending rows
=========================

Every row of the specification and every row of the project's own is met in
the run of section 4, and every planted fault is caught
(fault_latch_minimum_pair by latch_offset, fault_equaliser_tied by
model_split, fault_sense_enable_early by sequencer_bench,
fault_sleep_wordline_open by array_rail_first_wordline,
fault_sleep_write_open by blocked_write_enable_peak, and
fault_missing_blb_via by LVS of the column). The project's pending list is
empty.

The sequencer's setup slack (0.0089 ns) meets its row with little margin
(section 7), and the half-cycle path of the word line is timed with an ideal
50% clock, with no duty-cycle allowance (design review table, F9). The
retention current is met at ff and fs, 85 C, and at fs it still rises slowly
at the end of the hold, 9.4% from the third quarter to the last against the
10% row (section 3.1). The word line's 10 to 90% rise at sf is 414 ps in the
column, above the 300 ps that the architecture budgets, as it was before the
word-line driver was lengthened (KALSA design failures, section 8.7); no row
holds it. The comparison of section 5, the
model plots of section 6 and the block benches that carry no row are run by
make targets outside CI.
