.. ==============================================================================
.. design_review.rst  Review findings of the KALSA plan and their cover
.. ==============================================================================

=======================
KALSA plan review table
=======================

1. Findings
===========

The plan of the column was reviewed before design by reading and hand
calculation, and was revised for each finding. The table below gives each
finding with its failing case, severity, fix and the test or run that covers
it. Every cover named has been built and run. Rows, faults and DRC and LVS
run in CI. The block benches that carry no row (lshift_powerup, precharge,
sense and capture), the crossings and the hot-corner timing (X5) were run
outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.32 V the pass gate conducts only 15 to 30 ps after WL 50% and
       is fully on near 95 ps, so a model with a step word line predicts
       167 mV of split at 100 ps against about 60 mV on transistors.
     - blocker
     - The model takes the cell current against bitline and word-line voltage
       and the word-line waveform from its own block runs.
     - model_split at every corner, and a model test on a ramped word line
       (tests/test_model.py) (run)
   * - R2
     - A dfxtp_1 at ss_n40C_1v28 takes 2.14 ns from clock to output, so the
       sequencer cannot close 2 ns on the array rail.
     - blocker
     - The sequencer logic runs on VDDS and is timed with ss_n40C_1v60 and
       ff_n40C_1v95. Its phase outputs reach the column through kit buffers
       on VDDA.
     - sequencer_setup, sequencer_hold (run)
   * - R3
     - A word-line load device from a precharged bitline to a low source
       conducts while WL is high, about 3.9 pJ a read at tt.
     - serious
     - kalsa_wlload holds one fifteen-finger device with both terminals on
       VSS and one with both on VDDA, so it is a gate load only.
     - read_energy, whose bench also prints the word-line drivers' own charge
       (energy.vddw_fc)
   * - R4
     - The sequencer had no DOUT input, so rdata had no source.
     - serious
     - DOUT and DOUTB return through kalsa_rshift, are registered at the end
       of S, and a read with both or neither fallen is flagged.
     - sequencer_bench, and function_registered with the sequencer driving
       the column (run)
   * - R5
     - With OUT on the BL side every bit would read inverted.
     - minor
     - OUT is the BLB-side output, and DOUT falls for a stored 0.
     - function_typical, function (run)
   * - R6
     - Rows the specification requires extracted (read access, split, write,
       model agreement) pass on the schematic in a configuration of kind
       models.
     - serious
     - signoff/pending carries the layout and these four rows under keys of
       the project's own until the column is drawn.
     - the column's analog configuration, signoff/kalsa_column.toml, and the
       layout keys of signoff/kalsa.toml (run)
   * - R7
     - A SPICE-only patch that ties the equaliser gate low does not reach the
       extracted netlist, and the split it leaves is caught only by the model.
     - serious
     - Once drawn, the fault patch also changes the layout script, with
       fails = spec:model_split.
     - fault_equaliser_tied, caught by model_split (run)
   * - R8
     - A minimum input pair has about 78 mV of offset sigma, and a narrow trim
       search would void runs rather than fail the row.
     - serious
     - The offset search spans -0.2 to +0.2 V and fails the run when its ends
       do not decide.
     - latch_offset (run), and its fault entry fault_latch_minimum_pair (run)
   * - R9
     - At fs, 0 C, VDDA 1.32 V and VDDS 1.89 V the level shifter's weakest
       pull-down faces its strongest pull-up (ratio near 3.5) and can stick.
     - serious
     - The shifter is sized for that crossing with margin.
     - lshift bench at that crossing, doc/crossings.rst (run)
   * - R10
     - Sixteen word-line drivers with L = 0.15 um PMOS leak about 0.6 uA at
       ff, 85 C against the 50 nA stretch row.
     - minor, stretch
     - A 300 ps edge budget and a longer PMOS channel.
     - standby_leakage (run). The drivers leak 1.5 nA. The row, first missed
       at 67.2 nA through the level shifter's output PMOS on the sense rail,
       is met since that device has a 0.18 um channel.
   * - R11
     - With the kit's mismatch factor a 0.42/0.15 nfet has 55 mV threshold
       sigma, so read SNM less 3 sigma falls about 70 mV below its mean.
     - serious
     - No minimum-area NMOS in the cell.
     - read_snm at every corner (run)
   * - R12
     - Energy per read was budgeted at 0.23 pJ, against about 0.31 pJ
       recomputed.
     - minor
     - Budget updated; the limit of 0.4 pJ still holds.
     - read_energy (run)
   * - R13
     - A 3 um cell pitch does not fit the device generators' guard rings.
     - minor
     - Guard rings off and shared taps in the layout script.
     - DRC in the column's analog configuration (run); the cell pitch is
       2.84 um
   * - S1
     - A drawn column holds only its own two pass gates per word line, so an
       extracted bench would see a fast word line and most of the word-line
       energy would vanish.
     - serious
     - WL0 to WL15 are pins of kalsa_column, and every column bench hangs
       kalsa_wlload and the fifteen other columns' wire on them
       (bench/column/column_harness.spice).
     - function, read, write, energy and leakage benches (run)
   * - S2
     - At ss the path from the SAE register through the VDDA buffer, the
       sense path and the return shifter to the DOUT capture register has
       about 1.1 ns for the flop, buffer, setup and skew, and no check covers
       it.
     - serious
     - The sequencer flow must constrain SAE, DOUT and DOUTB with external
       delays measured on the extracted column at ss, and S is lengthened to
       two cycles if slack is negative. The read bench prints the column's
       own part (read.sense_ns).
     - sequencer_setup with those delays; S is two cycles (section 3, W1)
       (run)
   * - S3
     - Read SNM is locked at sf, 0 C, but fast NMOS at 85 C is worse and the
       ranges allow it.
     - serious
     - A row of the project's own, read_snm_sf_hot, holds the cell to 60 mV at
       sf, 85 C, 1.32 V.
     - read_snm_sf_hot (run)

2. Review of the first cut
==========================

The first cut of the column was reviewed by reading its netlists and
waveforms and by single-bench runs on the schematic, with a Magic extraction
of bare test tracks for the wire estimates. The table below gives each case
with its repair and the run that covers it. Figures marked extracted come
from the drawn column, those marked schematic from the netlists alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Read energy was 0.350 pJ at tt on the schematic against 0.4 pJ, with
       the sense rail at 54% of it (level-shifter contention 117 fJ, latch
       71 fJ), and the charge into the word-line driver input WLB was not
       counted. Extracted wire would take it past the limit.
     - serious
     - The energy bench counts the inflow into WLB through a 0 V source and
       prints each rail's charge (energy.vdda_fc, vddw_fc, vdds_fc, wlb_fc).
       The shifter's cross-coupled PMOS are weak, since the falling SAEH edge
       has all of P and A, and the shifter, latch and restore buffers are
       smaller, with no latch inner-node reset (KALSA design failures 2.4 and
       2.5). The drawn sense path keeps its switching nets short and the
       bitlines apart (KALSA design failures, section 4).
     - read_energy on the extracted column (run); sense bench, energy per
       sense (run)
   * - V2
     - With VDDS up and VDDA at 0 the shifter's inner nodes floated, SAEH sat
       between mid-rail and VDDS and VDDS drew 5 to 60 uA.
     - serious
     - A 0.42/2.0 PMOS from VDDS to upb, gated by VDDA, holds SAEH low while
       VDDA is off (KALSA design failures 2.6).
     - sense_rail_first_enable and sense_rail_first_current at ff, 85 C
       (run); lshift_powerup at five corners (run)
   * - V3
     - After a write the stack held BL near 0.1 V for 0.85 ns into P at ss
       and sf, 0 C, and the precharge bench started from a released bitline.
     - minor
     - The first WE inverter of the write driver is wider, and the precharge
       bench starts with the driver letting go on the precharge edge
       (KALSA design failures 1.3).
     - precharge bench, restore_ps at five corners (run)
   * - V4
     - When the latch fires, the high bitline drops 230 to 350 mV and the low
       one goes 66 to 100 mV below ground. Harmless at full split, but it
       sets the error at small splits.
     - minor
     - None in the circuit. The error model must hold to the kicked
       bitlines.
     - model_split, whose model takes the kickback from a latch run
       (run)
   * - V5
     - The column decks set DIN from the precharge cycle, but the sequencer
       changes DIN on the same edge as WE, in A.
     - minor
     - kalsa/decks.py presents DIN with WE on the edge that opens A and holds
       it through P.
     - tests/test_decks.py; function, write (run)
   * - V6
     - Without the inner-node reset the latch remembers its last decision
       (32 mV of offset at a 0.3 V split held through the reset).
     - serious
     - The latch relies on the precharge of both bitlines in P, which clears
       the memory to under 0.1 mV (KALSA design failures 2.5).
     - sense bench, whose 10 mV decision after an opposite full-split read
       fails if the precharge is removed (run)

3. Review of the two-cycle sense phase
======================================

The capture path of S2 did not close in one cycle, so S was lengthened to two
cycles (S1 and S2) and every operation now takes four cycles. The cases W1 to
W4 were worked through the new timing as the change was made, with the
figures of the runs named. The change was then given, with the requirements
and the plan, to a reviewer who had no part in the design and worked by
reading and hand calculation against the kit's Liberty. Its findings are X1
to X3, and the checks it left open are X4 to X6. The table gives them all.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - At ss the path from the SAE register to the DOUT capture register
       needs about 2.66 ns with the schematic return shifter (flop 0.69 ns,
       VDDA buffer 0.19 ns, sense path 0.86 ns, return shifter 0.49 ns,
       setup 0.43 ns), against 2 ns (capture bench, extracted column, ss).
       The drawn return shifter takes 0.91 ns on this falling edge.
     - serious
     - SAE rises on the edge that opens S1 and DOUT and DOUTB are registered
       bare on the edge that closes S2, which gives the path 4 ns. rdata and
       rerr follow on the edge that ends the next P.
     - sequencer_setup with the measured external delays (capture slack
       0.585 ns at slow), and function_registered at every corner (run)
   * - W2
     - A write keeps WE high through S1 and S2 with the word line closed, so
       the write driver holds one bitline low for 4 ns more.
     - none
     - The bitline is restored in P as before. The stack draws no current
       with the word line closed, and the charge of the longer hold is that
       of leakage only.
     - write_time and function at every corner (run)
   * - W3
     - SAEH stays high through S2, so the latch holds its decision for a
       further cycle with the word line closed.
     - none
     - A decided latch has one output at each rail and draws no static
       current. The energy bench shows no charge from any rail in S2.
     - read_energy (run)
   * - W4
     - The routed sequencer's outputs leave its flops 0.77 to 1.39 ns after
       the edge at ss_n40C_1v60 (seq_flow), and the word-line outputs, on
       set flops, rise 0.54 ns after SAE, so the word line is still open
       when the latch fires.
     - none
     - Each output keeps its own rising and falling delays in the column
       harness at every corner, and the measurement windows open 0.5 ns
       after their edge.
       Access and write are taken from WL 50% and the split at SAEH. The
       bitline keeps falling while the latch decides, which adds to the
       split and does not move the outputs.
     - function, function_registered, read_access, bitline_split,
       write_time (run)
   * - X1
     - The change said rdata and rerr are given out on the edge that ends
       the P after a read. The column idles in P, so that edge would follow
       the next request, by which time the returned pair is back high and
       would read as both high (rdata 1, rerr 1). ready also rises a cycle
       before rdata is valid.
     - serious as written
     - The sequencer loads rdata and rerr on the fixed edge after the one
       that closes S2, from a one-cycle flag, whatever follows. The port
       tables now say so, and that ready rises one cycle before rdata.
     - sequencer_bench (random idle gaps after reads, compared with the
       reference model every cycle), function_registered (run)
   * - X2
     - With VDDA up and VDDS off, the unpowered sequencer leaves its outputs
       near 0 V, so the phase buffers on VDDA open all sixteen word lines
       with the precharge on: about 0.5 to 1 mA a column, and the stored data
       is not assured.
     - serious
     - A power sequence: VDDS up with rst_n low before VDDA rises, and VDDA
       down before VDDS (datasheet, section 3.1). The column has no hold on
       this side.
     - none; the estimate is from the cell current, and no run covers the
       order that the sequence forbids
   * - X3
     - The word lines come from set flops, which fall 0.62 ns sooner than
       they rise at ss_n40C_1v60, but the column harness gave both edges the
       later figure, so it opened the word line 0.55 ns late and read access
       came out short (1.74 ns at ss).
     - minor
     - Each output's rising and falling figures are applied to its own edge
       in the harness. Read access at ss is then 2.33 ns, and PCHB still
       rises before the word line opens at the column.
     - read_access, bitline_split, function (run)
   * - X4
     - The capture constraint takes its external delays from ss only, while
       the shifter's contention crossing and the slow-PMOS corner could be
       slower.
     - checked
     - The external path was run at sf (1.71 ns), at the fs contention
       crossing (1.43 ns) and at the ff crossing (1.15 ns), all below the
       ss figure of 1.96 ns (KALSA corner crossings, section 5).
     - capture bench (run)
   * - X5
     - With 9.4 ps of setup slack, a hot library corner might be slower than
       ss_n40C_1v60 on some arcs.
     - checked
     - The routed sequencer timed with ss_100C_1v60 by hand in OpenSTA has
       0.26 ns of setup slack and 0.035 ns of hold slack.
     - OpenSTA on the routed database (run once, outside CI)
   * - X6
     - The checkerboard bench now runs 512 ns instead of 384 ns.
     - checked
     - It takes about 150 s of CPU at tt, within its 5 minute budget.
     - function (run)

4. Review of the finished column
================================

KALSA architecture: design review, section "Review of the finished column",
raised F1 to F5. The table gives each finding, its fix and the rows that
cover it, with the figures of ``signoff run
signoff/kalsa.toml`` on the column as it now stands (extracted column with
the sequencer in Icarus unless a netlist is named). W5 was met while making
the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The array loses its data when the sense rail is off: with VDDS at 0
       the sequencer's active-low word-line outputs sit near 0 V, and every
       word line opens with the precharge on. With the phase inputs idle
       the restore buffers are left with their output PMOS off across the
       rail.
     - serious
     - A sleep input SLP from the always-on domain. The phases pass the
       kit's input isolation cells on VDDA, which SLP holds low, and each
       word line a kit inverter onto WLB, so that every WLB is high, WE,
       DIN and SAE are low and the precharge is on in sleep. The sequencer's
       word lines are active high (W5). Each restore buffer's first stage is
       a NOR with SLP (KALSA design failures, section 9). The array rails may
       drop to V_RET = 0.55 V in sleep (section 8). The datasheet gives the
       sleep entry and exit and both supply orders.
     - sleep_function and sleep_function_registered 16 bits at every
       corner, sleep_wordline_peak at most 1.29%, retention_leakage
       1.80 nA at ff, hold_snm_retention at least 109 mV (schematic),
       array_rail_first_wordline at most 0.016%, array_rail_first_current
       at most 0.034 uA (run), with a write requested while SLP is high;
       the planted fault fault_sleep_wordline_open is caught by
       array_rail_first_wordline.
   * - F2
     - The host inputs had 0.40 ns of input delay at ss, less than a kit
       register's clock to output, and no clock uncertainty.
     - serious
     - req, we, addr and wdata are registered inside the sequencer, one
       cycle more of latency, which the reference model, the testbench and
       the column harness follow. Their input delay is a host dfxtp_1 at
       ss plus 0.10 ns of wire (0.773 ns), and the clock has 50 ps of setup
       and 20 ps of hold uncertainty.
     - sequencer_setup 0.0089 ns, sequencer_hold 0.0934 ns (seq_flow, run)
   * - F3
     - A pending row with nothing failing under it, whose reason was not
       what signoff printed.
     - minor
     - The row is removed, and the README and datasheet now say what
       signoff prints for model_split: passed, with a note that the model
       bench simulates four leaf blocks from their SPICE netlists with no
       layout extracted.
     - signoff's own check of the pending list (run)
   * - F4
     - The fast corner never saw the fast sequencer's clock to output.
     - minor
     - A function run at ff with the routed sequencer's earliest
       clock-to-output table at ff_n40C_1v95.
     - function_fast_sequencer and function_fast_sequencer_registered,
       32 bits each at ff (run)
   * - F5
     - Precharge release and word-line rise had no designed order and
       overlapped by about 0.1 ns at ff.
     - minor
     - The word line is registered on the falling edge in A, half a cycle
       after the precharge release, and closes half a cycle into S1. The
       read bench prints the gap from PCHB at 90% to the word line at 10%.
     - pch_wl_gap at least 1.13 ns at every corner (run)
   * - W5
     - With the OR-type isolation cell in front of each active-low WLB, the
       word line opened 1.1 ns late at ss, together with the sense enable,
       and the split at SAEH fell to 118 mV.
     - serious
     - Active-high word lines from reset flops through the AND-type cell
       and a kit inv_2, 0.508 ns from port to WLB at ss (KALSA design
       failures, section 10.5).
     - bitline_split at least 1049 mV, bitline_split_mismatch at ss,
       read_access at most 1.58 ns (run)
   * - E1
     - The energy window missed each read's 20 fF output restore, 0.364 pJ
       against 0.412 pJ whole.
     - minor
     - Whole-read windows, and XMPF takes SAEH low straight from SAE (KALSA
       design failures, section 2.8).
     - read_energy 0.389 pJ (run)

5. Review of the sleep mode
===========================

KALSA architecture: design review, section "Review of the sleep mode",
raised F6 to F9 and four lesser points, named L1 to L4 here. The table gives each finding, its
fix and the rows that cover it, with the figures of ``signoff run
signoff/kalsa.toml`` on the column as it now stands (extracted column with
the sequencer in Icarus unless a netlist is named).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F6
     - retention_leakage counted VDDA and VDDW over the second half of a
       200 ns hold at ff alone. The interface cells (VBUF) and the return
       shifters' array side (VRET) stay at V_RET too, and a 3 us hold drew
       4.44 nA at ff and 9.78 nA at fs against 3 nA.
     - serious
     - The sleep bench holds V_RET for 4 us and sums every supply held
       there over the last quarter. The cell's pull-ups are 0.42/0.30 um, the
       return shifter's input PMOS 1.25/0.25 um and the word-line driver's
       PMOS 10.5/0.25 um in three fingers (KALSA design failures, sections
       8.4 to 8.7). VDDW stays tied to VDDA in sleep and is counted. The
       limit is 2 nA at ff and fs.
     - retention_leakage 1.02 nA at ff and 0.95 nA at fs,
       retention_settled 5.2% and 9.4% (run)
   * - F7
     - read_access fell from 2.20 to 2.49 ns to 1.34 to 1.51 ns only
       because the word line opens half a cycle later, and the documents
       read it as a faster column.
     - serious for the datasheet
     - The read bench prints read.clock_to_dout_ns from the edge that opens
       A, and the datasheet and README say that read latency did not
       change.
     - read.clock_to_dout_ns 3.79 to 4.39 ns at the five corners
       (run)
   * - F8
     - Nothing showed that SLP holds WE and SAE off against a running
       sequencer.
     - coverage gap
     - The power-up bench watches WE and SAE at the column and the array
       rails' current from A of the write made while SLP is high to the fall
       of SLP. The planted fault fault_sleep_write_open leaves the WE
       isolation cell ungated.
     - blocked_write_enable_peak at most 0.30%, blocked_write_current at
       most 0.19 uA at ff and fs; the fault is caught by
       blocked_write_enable_peak (run)
   * - F9
     - The word line is launched from the falling clock edge with 8.9 ps of
       setup slack and no duty-cycle allowance, so a 45/55 clock fails it
       and a missed word line fails silently.
     - minor
     - Open. The fix (a 5% duty-cycle allowance on every half-cycle path, or
       a word line launched from a rising edge) is made with the low-swing
       read mode, which changes the same paths.
     - none yet
   * - L1
     - sleep_wordline_peak was a share of the run's highest VDDA, which
       allowed 24 to 27% of V_RET during the hold.
     - minor
     - Each word line is taken against VDDA at the same instant.
     - sleep_wordline_peak at most 4.79% (run)
   * - L2
     - The datasheet read 19 mV of hold margin at 0.50 V where the sweep
       gives 79 mV at fs, 19 mV above the row.
     - minor
     - The datasheet gives the margin and its height above the row, with
       the sweep of the present cell.
     - hold_snm_retention at least 118 mV at 0.55 V, and 82.5 mV at sf
       at 0.50 V (hsnm, run, schematic)
   * - L3
     - The restore buffer's first stage is a NOR with SLP where the
       specification names a two-inverter restore buffer, and no document
       recorded it.
     - minor
     - Recorded here and in the datasheet's and README's block
       descriptions. The NOR is kept because with VDDS off the latch
       outputs fall to 0 V, and two inverters would then leave DOUT and
       DOUTB low with the output PMOS off across the rail (KALSA design
       failures, section 9.1). In operation SLP is low and the buffer is
       two inverting stages as specified.
     - sleep_function, the restore buffer's row of the sense path
       (read_access) (run)
   * - L4
     - The 0 C corners did not reach V_RET within the 200 ns hold, and the
       power-up programme's docstring claimed a held value that no figure
       read.
     - minor
     - The hold is 4 us. The docstring claims only the write made while
       SLP is high. At 0 C the interface cells' nodes are still discharging
       into VBUF at the end of the hold, so the 0 C figures are printed
       but are not a leakage (KALSA design failures, sections 8.8 and 8.9).
     - sleep_function at every corner (run)
