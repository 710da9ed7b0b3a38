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
column through a kit buf_2 on VDDA, and DOUT and DOUTB return through two
kalsa_lshift instances. Every output is a register, with no logic between the
flop and the port.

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
     - 500 MHz clock; every phase changes on its rising edge
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low; outputs go idle at once
   * - req
     - in
     - 1
     - request, sampled on a rising edge while ready is high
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
   * - wl_b
     - out
     - 16
     - word-line driver inputs, one low for the addressed cell in A only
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
A request is sampled on a rising edge in P, and that edge opens A. The next
request can be sampled at the earliest on the edge that ends the following P
cycle. The table gives the outputs after each edge of one operation.

.. list-table::
   :header-rows: 1
   :widths: 22 10 16 12 12 10 18

   * - Edge that opens
     - pch_b
     - wl_b
     - we_col
     - din
     - sae
     - rdata, rerr
   * - A
     - rises
     - addressed line falls
     - we
     - wdata (write)
     - low
     - held
   * - S1
     - high
     - all high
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

ready is low from the edge that opens A to the edge that opens P. The reset
sets pch_b, we_col, din, sae, rdata and rerr low and wl_b and ready high. req
must be low in the cycle in which rst_n rises, so that every register loads
its reset value whatever the release time.

3. Structure
============

One flag for each of A, S1 and S2 holds the phase, and P is the state with
none set. pch_b is high in exactly those three phases, so it also serves as
the busy flag. The registers are arranged so that each next state is one or
two gates deep at the slow corner. There a dfrtp_1 takes 0.74 ns from clock to
output, a mux2_1 0.86 ns and a nand2_1 0.20 ns (OpenSTA run by hand on the
kit's ss_n40C_1v60 Liberty, one cell into 5 fF with a 150 ps input edge, no
derate). The points below follow from that.

* Only wl_b and ready reset to 1. The kit's set flop (dfstp_1, 1.22 ns) is
  about 0.5 ns slower than its reset flop.
* The request (req, we and addr) is decoded in a small module of its own,
  kalsa_seq_decode, which synthesis keeps apart. The busy state arrives later
  than the inputs, and this way it meets each decoded line in the last gate.
* wl_busy repeats pch_b for the sixteen word-line gates. It closes its own
  loop, so synthesis keeps it as a separate register.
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
resets at random points. The bench also checks the column rules (one word
line at most, no word line in precharge, no sense enable with a word line
open or during a write) and, one cycle after each read ends, rdata and rerr
against the cells written.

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
     - 4024
     - sequencer_checks, at least 1000
   * - unknown_outputs
     - 0
     - sequencer_reset, at most 0
   * - reads, writes, flagged reads, resets
     - 436, 449, 60, 24
     -

With the planted fault fault_sense_enable_early (SAE raised in A), the same
bench prints 436 mismatches and 436 rule errors, one of each for every read.
This was run by hand on a patched copy of the project, not through
``signoff run``.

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
     - 135 cells

The clock is 2 ns, and a 5% derate applies early and late to cells and nets.
Port delays count from the mean clock arrival at the registers. The table
gives the external delays of ``flow/kalsa_seq.sdc``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Ports
     - Max (ns)
     - Min (ns)
     - How it was set
   * - req, we, addr, wdata, rst_n (in)
     - 0.40
     - 0
     - host logic on the same clock, 20% of the period; driver buf_2
   * - pch_b, wl_b, we_col, din (out)
     - 0.19
     - 0
     - the kit buf_2 on VDDA into the column pin, 0.185 ns at ss, must
       finish within the cycle
   * - rdata, rerr, ready (out)
     - 0.40
     - 0
     - host registers, 20% of the period
   * - sae (out)
     - 2.69
     - 0
     - outside delay 2.095 ns plus a capture budget of 0.60 ns, two cycles
   * - dout, doutb (in)
     - 3.29
     - 0
     - launch budget of 1.20 ns plus the outside delay 2.095 ns, two cycles;
       112 ps input slew

The outside delay of the read capture path is measured by the command bench
``capture`` (``bench/seq/capture.sp``). It drives SAE through the kit buf_2 on
VDDA into the extracted column and returns each restored output through its
own kalsa_lshift, extracted from its drawn layout, into 5 fF. The worse of a
stored 0 and a stored 1 is taken. The constraints use the figures of a run
of ``signoff sim -j 1 signoff/kalsa.toml capture --corner ss`` on the drawn
shifter, listed below with a later run of the same command on the layout as
it now stands (``make layout`` first).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part at ss, extracted
     - Figure
     - Used (ns)
     - Latest run (ns)
   * - kit buf_2 on VDDA
     - buf_ns
     - 0.185
     - 0.185
   * - column, SAE pin to DOUT
     - sense_ns
     - 0.869
     - 0.869
   * - return shifter, falling output
     - shift_ns
     - 0.942
     - 0.907
   * - whole outside path
     - return_ns
     - 1.995
     - 1.962
   * - falling slew at the sequencer input, 80% to 20% of VDDS
     - slew_ns
     - 0.112
     - 0.111

The constraints keep the larger figures. They take 1.995 ns with 5% added
like the cells, 2.095 ns, and an input slew of 112 ps. The shifter's falling
output is its slow edge, because its cross-coupled PMOS are weak, and its
drawn wiring roughly doubles it against the schematic.

The path is split at the ports. The sae check carries the outside delay and a
budget for the part from the dout port to the capture register, and the dout
check carries a budget for the part from the sae register to its port and the
outside delay. Each budget is at least the part it stands for in the routed
design, so each check alone is pessimistic. At slow the sae register to its
port takes 0.90 ns, and the dout port to the capture register with its setup
0.43 ns. The
figure capture_slack_ns puts the two checks together and gives the slack of
the whole path. The minimum input delay of dout and doutb is 0, because the
pair only moves in answer to sae or pch_b, after an edge. The hold and
removal checks of rst_n are not timed, because every register loads its reset
value while req is low. Its recovery check is timed.

6. Results
==========

The figures below are from ``signoff sim signoff/kalsa.toml seq_flow --corner
tt``, which runs the whole flow once and times the routed sequencer with its
OpenRCX parasitics at both corners, with the derate. The column's part of the
capture path is extracted. The logic has no configuration of kind block, so
sign-off's own timing, layout and equivalence checks were not run on it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Row
   * - setup_slack_ns (slow)
     - 0.009 ns
     - sequencer_setup, at least 0
   * - hold_slack_ns (fast)
     - 0.007 ns
     - sequencer_hold, at least 0
   * - route_violations
     - 0
     - sequencer_routing, at most 0
   * - capture_slack_ns (slow, S two cycles)
     - 0.585 ns
     -
   * - cells, area
     - 135, 1320 um2
     -
   * - CPU time of the bench
     - 101 s and 128 s in two runs (user and system)
     -

The worst setup path runs from req through the request decode and two gates
into we_col. The worst hold path runs from doutb to doutb_q at fast, and
rests on the minimum input delay of 0. The repair left it below the 0.10 ns
hold margin without adding a cell (its log reports that it could not repair
every hold check within the margin). The capture path has 0.585 ns to spare with
S two cycles long, and would be 1.42 ns short with S one cycle long.

The outputs change late in the cycle at the slow corner. The table gives the
time from the edge at the clock port to each output pin, latest at slow and
earliest at fast, with the derate (same run). The clock tree adds 0.53 ns to
it at slow, as it does at the capture registers dout_q and doutb_q (late
latency with the derate), and the column benches run the sequencer in Icarus
with the slow figure less this latency.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Output
     - Slow, latest (ns)
     - Less the tree (ns)
     - Fast, earliest (ns)
   * - pch_b
     - 1.565
     - 1.032
     - 0.448
   * - wl_b
     - 1.921
     - 1.388
     - 0.388
   * - we_col
     - 1.443
     - 0.910
     - 0.418
   * - din
     - 1.402
     - 0.869
     - 0.393
   * - sae
     - 1.428
     - 0.895
     - 0.409
   * - rdata
     - 1.405
     - 0.872
     - 0.396
   * - rerr
     - 1.398
     - 0.865
     - 0.393
   * - ready
     - 1.904
     - 1.371
     - 0.394

wl_b and ready leave set flops, which take about 0.5 ns longer than the reset
flops at slow.
