.. ==============================================================================
.. sequencer.rst  Phase sequencer of the KALSA column
.. ==============================================================================

=====================
KALSA phase sequencer
=====================

The sequencer turns a clock and a request into the precharge, word-line, write
and sense-enable phases of the column, and registers the read data that comes
back. It is written in SystemVerilog (``rtl/kalsa_seq.sv``), mapped to
sky130_fd_sc_hd and runs on the sense rail VDDS. Each phase output reaches the
column through the kit's input isolation cell lpflow_inputiso0p_1 on VDDA,
which SLP holds low, and each word line through that cell and a kit inv_2
onto its active-low WLB pin. DOUT and DOUTB return through two kalsa_rshift
instances. Every output is a register, with no logic between the
flop and the port. The host inputs are registered before they are used, and
the word lines are registered on the falling clock edge.

1. Ports
========

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - 500 MHz clock; the word lines change on its falling edge and every
       other output on its rising edge
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low; outputs go idle at once. It must
       stay low over one rising edge at least
   * - req
     - in
     - 1
     - request, sampled on every rising edge and acted on at the next one,
       which opens A if the sequencer is in P between the two
   * - we
     - in
     - 1
     - 1 for a write, 0 for a read, sampled with req
   * - addr
     - in
     - 4
     - cell address, sampled with req
   * - wdata
     - in
     - 1
     - write data, sampled with req
   * - dout, doutb
     - in
     - 1 each
     - restored column outputs through the return shifters; idle high,
       exactly one falls in a read (dout for a stored 0)
   * - pch_b
     - out
     - 1
     - precharge and equalise, low in P
   * - wl
     - out
     - 16
     - word lines, active high, one high for the addressed cell from the
       falling edge in A to the falling edge in S1; inverted onto the
       column's WLB pins after their isolation cells
   * - we_col
     - out
     - 1
     - write enable, high in A, S1 and S2 of a write
   * - din
     - out
     - 1
     - write data, set on the edge that opens A of a write and held until
       the next write
   * - sae
     - out
     - 1
     - sense enable, high in S1 and S2 of a read
   * - rdata
     - out
     - 1
     - read data, from dout as registered at the end of S2 (dout low is a
       stored 0), valid from the edge after the one that ends S2, whether or
       not P goes on
   * - rerr
     - out
     - 1
     - valid with rdata; set when both or neither of dout and doutb fell
   * - ready
     - out
     - 1
     - high in P, when a request can be taken

2. Phases
=========

An operation takes four cycles, P, A, S1 and S2, and the column idles in P.
The host inputs are registered on every rising edge, and a request taken on
one edge opens A on the next, provided ready is high between the two. req,
we, addr and wdata must therefore be valid on the rising edge one cycle before
the edge that opens A, which is the edge that opens the P cycle of that
operation. With req held high, operations follow each other every four
cycles. The table gives the outputs after each edge of one operation.

.. list-table::
   :header-rows: 1
   :widths: 22 10 16 12 12 10 18

   * - Edge that opens
     - pch_b
     - wl
     - we_col
     - din
     - sae
     - rdata, rerr
   * - A
     - rises
     - addressed line rises half a cycle later
     - we
     - wdata (write)
     - low
     - held
   * - S1
     - high
     - line rises half a cycle later
     - held
     - held
     - rises (read)
     - held
   * - S2
     - high
     - all high
     - held
     - held
     - held
     - held
   * - P
     - falls
     - all high
     - falls
     - held
     - falls
     - held

dout and doutb are registered on the edge that opens P. rdata and rerr take
the result of a read on the next edge, which ends the first cycle of P and
may open A of the next operation, so they are valid one cycle after the read
ends, whether or not the column stays in P. They hold it until the same point
after the next read. Note that ready rises one cycle before rdata, so a host
must not take the rise of ready as the end of a read.

The word line opens half a cycle after the precharge is released and closes
half a cycle after sae rises, so the order at the column is set by the clock
and not by buffer loads. The word line is open for one full period, and sae
and the word line are both active in the first half of S1 only.

ready is low from the edge that opens A to the edge that opens P. The reset
sets pch_b, wl, we_col, din, sae, rdata and rerr low and ready high. req
must be low in the cycle in which rst_n rises, so that every register loads
its reset value whatever the release time. rst_n must stay low over one
rising edge at least, because the word-line stage row has no reset and
takes its idle value on that edge.

3. Structure
============

One flag for each of A, S1 and S2 holds the phase, and P is the state with
none set. The registers are arranged so that each next state is one or two
gates deep at the slow corner. There a dfrtp_1 takes 0.74 ns from clock to
output, a mux2_1 0.86 ns and a nand2_1 0.20 ns, and a dfxtp_1 needs 0.40 ns of
setup (OpenSTA run by hand on the kit's ss_n40C_1v60 Liberty, one cell into
5 fF with a 150 ps input edge, no derate). The points below follow from that.

* Only ready resets to 1. The kit's set flop (dfstp_1, 1.22 ns) is about
  0.5 ns slower than its reset flop. The word lines are active high for the
  same reason, and because the isolation cells pass a rising output faster:
  the kit's OR-type cell lpflow_inputiso1p_1, which would have held an
  active-low output high, took 1.1 ns at ss to pull WLB down through its two
  series PMOS (KALSA design failures, section 10.5).
* req, wdata and write (req and we) are registered bare. addr is registered
  as two one-of-four groups, the low group empty when req is low, so that one
  gate of the word-line decode is left after the registers.
* busy is high in A, S1 and S2, like pch_b, and closes its own loop, so that
  synthesis keeps it apart. It drives the next-state logic, and pch_b drives
  only its port and its own loop. wl_busy repeats it in four copies, each
  closing its own loop and loading four word-line gates. Copy (high + low)
  mod 4 gates line 4 high + low, so that no copy shares a gate input with one
  address group on two lines, and each line is one three-input gate after its
  registers.
* busy_o takes the same next state as busy into a dfxtp without reset, which
  leaves its clock about 0.17 ns sooner than a dfrtp at the slow corner, and
  drives ready, we_col and din. It holds its reset value from the first
  rising edge in reset on.
* row registers the decoded line on the edge that opens A, and wl takes row
  on the falling edge. The flow maps wl to dfrtp_1 on a local clock inverter,
  because the kit's falling-edge reset flop dfrtn_1 needs 0.446 ns of setup at
  slow, which the half cycle does not leave (it is kept out of synthesis).
  The path from row to wl has half a cycle, which leaves no room for a reset
  flop in row, so row has none (section 2).
* dout_q and doutb_q register dout and doutb on every edge with no gate in
  front of their D pins, so the slow path back from the column ends at a bare
  flop. returned is high in the P after a read and is the only enable of
  rdata and rerr, which are formed from dout_q and doutb_q.

4. Testbench
============

``tb/kalsa_seq_tb.sv`` runs the sequencer in Icarus against a reference model
(``tb/kalsa_seq_ref.sv``), which counts the cycles of an operation instead of
holding a state, and compares every output in every cycle. A behavioural
column writes sixteen cells and answers a read 1.0 to 3.4 ns after sae rises,
so some answers land in S2. One read in eight lets both outputs fall or
neither. The stimulus has fixed seeds and mixes idle gaps, back-to-back
requests, requests held while busy, fields that change every cycle, and
resets at random points. A held request is kept until ready shows that it
was taken. Outputs are compared and the column rules checked half a cycle
apart, 0.5 ns after each rising and each falling edge. The rules are one word
line at most, no word line in precharge or on the edge that releases it, no
sense enable in precharge or during a write, and no sense enable with a word
line open after a falling edge. One cycle after each read ends, rdata and
rerr are checked against the cells written.

The command bench ``seq_bench`` (``bench/seq/seq_bench.sh``) compiles and runs
it. Its figures from ``signoff sim signoff/kalsa.toml seq_bench --corner tt``
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Row
   * - errors (mismatches, rule and data errors)
     - 0
     - sequencer_bench, at most 0
   * - checked_cycles
     - 4000
     - sequencer_checks, at least 1000
   * - unknown_outputs
     - 0
     - sequencer_reset, at most 0
   * - reads, writes, flagged reads, resets
     - 436, 443, 58, 24
     -

With the planted fault fault_sense_enable_early (SAE raised in A), the same
bench prints 872 mismatches and 436 rule errors, two and one for every read.
This was run by hand (``sh bench/seq/seq_bench.sh``) on a patched copy of
the project, not through ``signoff run``.

5. Flow
=======

The command bench ``seq_flow`` (``python3 -m kalsa.seqflow``) runs the kit's
stock OpenROAD flow for sky130hd with ``flow/config.mk`` into
``build/flow``, then times the routed design with ``flow/timing.tcl`` on its
OpenRCX parasitics. The flow repairs timing at both corners, slow
(ss_n40C_1v60) and fast (ff_n40C_1v95), which bracket the sense rail and
temperature range. The settings that differ from the flow's defaults are
listed below with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Reason
   * - synthesis against the slow Liberty
     - cells that are quick in the typical view are slow at ss
   * - mux2, or2 to or4, nor3, nor4, and3b and and4b not used
     - at size 1 each takes 0.49 to 1.47 ns in the hand run of section 3,
       against 0.20 ns for nand2_1
   * - no port buffers (DONT_BUFFER_PORTS)
     - an input buffer added about 0.25 ns to the request decode, and the
       placer put a clkdlybuf4s15_1 (0.43 ns at slow) on every output
   * - repair after the clock tree from ``flow/post_cts.tcl``
     - port delays count from the mean clock arrival, which exists only once
       the tree is built
   * - HOLD_SLACK_MARGIN 0.10 ns, SETUP_SLACK_MARGIN 0.05 ns
     - margin for the repair
   * - die 60 um square, placement density 0.7
     - 150 logic cells; a run at density 0.8 left 0.11 ns less setup slack

The clock is 2 ns with an uncertainty of 50 ps for setup and 20 ps for hold,
and a 5% derate applies early and late to cells and nets. Port delays count
from the mean clock arrival at the registers. The table gives the external
delays of ``flow/kalsa_seq.sdc``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Ports
     - Max (ns)
     - Min (ns)
     - How it was set
   * - req, we, addr, wdata, rst_n (in)
     - 0.773
     - 0.102
     - a host dfxtp_1, 0.673 ns at ss plus 0.10 ns of wire; 0.182 ns at ff
       less 0.08 ns for an early host clock; driver buf_2
   * - pch_b, we_col, din (out)
     - 0.41
     - 0
     - the kit isolation cell on VDDA into the column pin, at most 0.406 ns
       at ss (pch_b into PCHB), must finish within the cycle
   * - wl (out, rising)
     - -0.233
     - 0
     - open at the WLB pin 0.20 ns before sae reaches the SAE pin; wl takes
       0.508 ns to WLB and sae 0.335 ns to SAE at ss, and sae leaves no
       sooner than 0.623 ns after the edge that opens S1
   * - wl (out, falling)
     - -0.233, one more cycle
     - 0
     - shut before the precharge starts on the edge that opens P
   * - rdata, rerr, ready (out)
     - 0.40
     - 0
     - host registers, 20% of the period
   * - sae (out)
     - 2.91
     - 0
     - outside delay 2.312 ns plus a capture budget of 0.60 ns, two cycles
   * - dout, doutb (in)
     - 3.41
     - 0.15
     - launch budget of 1.10 ns plus the outside delay 2.312 ns, two cycles;
       112 ps input slew; the pair moves no sooner than a dfrtp_1 at ff

The outside delay of the read capture path is measured by the command bench
``capture`` (``bench/seq/capture.sp``). It drives SAE through the kit
isolation cell on VDDA into the extracted column, as the column benches do,
and returns each restored output through its own kalsa_rshift, extracted
from its drawn layout, into 5 fF. The worse of a stored 0 and a stored 1 is
taken. The same bench times the precharge release and one word line through
their isolation cells. The constraints use the figures of one run of
``signoff sim -j 1 signoff/kalsa.toml capture --corner ss``, listed below
with those of the column as it now stands, after the shifters' input PMOS
was lengthened and the return shifter redrawn for the retention current
(KALSA design failures, section 8.6), and the sense-enable shifter given its
reset device XMPF (KALSA design failures, section 2.8). The later figures
leave every budget at least as much room, so the constraints keep the
earlier ones.

.. list-table::
   :header-rows: 1
   :widths: 46 22 16 16

   * - Part at ss, extracted
     - Figure
     - Constraint (ns)
     - Now (ns)
   * - isolation cell on VDDA, sae to SAE
     - iso_ns
     - 0.335
     - 0.401
   * - isolation cell on VDDA, pch_b to PCHB (slowest column output)
     - pch_ns
     - 0.406
     - 0.406
   * - isolation cell and inv_2, wl rising to WLB falling
     - wl_open_ns
     - 0.508
     - 0.526
   * - the same, wl falling to WLB rising
     - wl_close_ns
     - 0.858
     - 0.960
   * - column, SAE pin to DOUT
     - sense_ns
     - 0.958
     - 1.005
   * - return shifter, falling output
     - shift_ns
     - 0.909
     - 0.761
   * - whole outside path
     - return_ns
     - 2.202
     - 2.168
   * - falling slew at the sequencer input, 80% to 20% of VDDS
     - slew_ns
     - 0.111
     - 0.104

The constraints take 2.202 ns with 5% added like the cells, 2.312 ns, and
an input slew of 112 ps. The shifter's falling output is its slow edge,
because its cross-coupled PMOS are weak, and its drawn wiring roughly
doubles it against the schematic. The isolation cell's rising output is
slower than the buf_2 that stood in its place before the sleep mode (0.185
ns), because its output PMOS is a single 1 um device.

The path is split at the ports. The sae check carries the outside delay and a
budget for the part from the dout port to the capture register, and the dout
check carries a budget for the part from the sae register to its port and the
outside delay. Each budget is at least the part it stands for in the routed
design, so each check alone is pessimistic. At slow the sae register to its
port takes about 0.93 ns, and the dout port to the capture register with its
setup about 0.43 ns. The figure capture_slack_ns puts the two checks
together and gives the slack of the whole path. The minimum input delay of
dout and doutb is 0.15 ns, because the pair only moves in answer to sae or
pch_b, whose registers take at least 0.19 ns from clock to output at ff. The
hold and removal checks of rst_n are not timed, because every register loads
its reset value while req is low. Its recovery check is timed into the
rising-edge registers. The wl registers load row, which is all zeros from the
first rising edge in reset until two rising edges after the release at the
earliest, so their recovery is not timed either.

The word line leaves half a cycle before sae, and its budget is set against
sae rather than against the next edge. The split needs 0.20 ns of open word
line to reach 100 mV at ss, and sae leaves its register no sooner than a
dfrtp_1 at ss (0.656 ns less the early derate). A word line that closes late
only has to be shut before the precharge starts, so a falling wl has one
more cycle for setup.

6. Results
==========

The figures below are from ``signoff sim -j 1 signoff/kalsa.toml seq_flow``,
which runs the whole flow once and times the routed sequencer with its
OpenRCX parasitics at both corners, with the derate and the clock
uncertainty. The column's part of the capture path is extracted. The logic
has no configuration of kind block, so sign-off's own timing, layout and
equivalence checks were not run on it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Row
   * - setup_slack_ns (slow)
     - 0.0089 ns
     - sequencer_setup, at least 0
   * - hold_slack_ns (fast)
     - 0.0934 ns
     - sequencer_hold, at least 0
   * - route_violations
     - 0
     - sequencer_routing, at most 0
   * - capture_slack_ns (slow, S two cycles)
     - 0.2013 ns
     -
   * - logic cells (fill, decap and tap cells not counted), design area
     - 166, 2198 um2 (the final report's figure)
     -
   * - CPU time of the bench
     - 151 s (user and system)
     -

The worst setup path at slow is the half cycle from row (dfxtp_1, 0.66 ns
from clock to output) into wl on its local clock inverter (dfrtp_1, 0.36 ns
of setup), with 0.01 ns to spare (the 0.0089 ns above). we_col has 0.03 ns,
the paths into row 0.33 ns, wl at its port 0.24 ns, the host inputs into
their registers 0.21 ns and sae at its port 0.10 ns. The recovery of rst_n
has 0.32 ns. The worst hold path runs from wdata into wdata_q at fast,
0.09 ns. These endpoint lists come from report_checks run on the same routed
design through the flow's run target with ``flow/timing.tcl``.

The column benches take the clock to output of each output less the tree
latency that the capture registers dout_q and doutb_q see at the same
corner, 0.627 ns (late) at slow and 0.198 ns (early) at fast. wl counts from
the falling edge. The tables below come from the same run, latest at slow
and earliest at fast, with the derate, and are the tables of
``kalsa/sequence.py``.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Output
     - Slow rise (ns)
     - Slow fall (ns)
     - Fast rise (ns)
     - Fast fall (ns)
   * - pch_b
     - 0.847
     - 0.893
     - 0.234
     - 0.245
   * - wl, from the falling edge
     - 0.956
     - 1.028
     - 0.226
     - 0.246
   * - we_col
     - 0.955
     - 0.940
     - 0.270
     - 0.265
   * - din
     - 0.815
     - 0.875
     - 0.224
     - 0.238
   * - sae
     - 0.950
     - 0.938
     - 0.268
     - 0.264
   * - rdata
     - 0.817
     - 0.875
     - 0.224
     - 0.239
   * - rerr
     - 0.822
     - 0.878
     - 0.226
     - 0.240

By these tables the word line leaves its port about 1.1 ns after pch_b rises
at slow (half a cycle plus 0.956 ns against 0.847 ns) and 1.0 ns at fast
(plus 0.226 ns against 0.234 ns). ready, which the column does not use,
reaches its port 1.986 ns (rise) and 1.376 ns (fall) after the edge at the
clock port at slow, and 0.500 ns and 0.415 ns at fast.
