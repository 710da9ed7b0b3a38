# KALSA dual-rail SRAM column

KALSA is one column of a low-power SRAM for the packet buffer of a 2.4 GHz
radio SoC on SKY130. Sixteen 6T cells sit on a scaled array rail VDDA
(1.32 to 1.5 V). The bitlines precharge to the full array rail, and a
cross-coupled sense latch on its own higher rail VDDS (1.71 to 1.89 V) reads
them through its input gates. Its result is restored to the array level by two
buffers, each driving 20 fF. Each is a NOR with SLP followed by an inverter,
where the specification names two inverters, so that DOUT and DOUTB stay high
in sleep. A SystemVerilog sequencer on VDDS turns
a clock and a request into the column's phases and registers the read data.
A sleep input SLP lets the sense rail and the sequencer be switched off while
the array keeps its data on a retention rail of 0.55 V.

Every device is `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8`. The
column is drawn by one Magic script (`layout/kalsa_column.tcl`) from the kit's
device generators, together with the word-line load of the fifteen other
columns and the level shifter that returns the read data, and every column
bench simulates the extracted layout with the sequencer in Icarus through
d_cosim. A Python error model predicts the bitline split and the
read-failure probability from block runs. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

```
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
```

The word-line drivers run from their own pin VDDW, tied to VDDA in use, so
that their supply charge can be measured apart. WL0 to WL15 are pins of the
column, and every column bench hangs the word-line load of the fifteen other
columns (`kalsa_wlload` and their wire) on them.

## 2. Operation

A 500 MHz clock gives every operation four cycles: P (precharge, PCHB low),
A (write data driven when WE is high, and one word line high from the
falling edge in A, half a cycle after the precharge is released) and S in
two cycles, S1 and S2 (sense enable high for a read, write held; the word
line closes on the falling edge in S1). The column idles in P. A stored 0 (cell node `q` low) discharges BL, so DOUT falls; a
stored 1 makes DOUTB fall. Both outputs idle high. The sequencer
(`rtl/kalsa_seq.sv`) registers DOUT and DOUTB on the edge that closes S2,
through two level shifters, and gives out rdata and rerr one cycle later. S
takes two cycles because one cycle does not leave the returned data enough
time at the slow corner. The sequencer registers the host's request, address
and data on every rising edge and opens A on the next one. Its outputs reach
the column through the kit's input isolation cells on VDDA, and each
active-high word line through its cell and a kit inverter onto WLB. With SLP
high those cells hold every word line, WE and SAE off and the precharge on,
and the column holds DOUT and DOUTB high, so either supply may come up first
and VDDS may be switched off in sleep, with VDDA and VDDW lowered to 0.55 V
(datasheet, section 3.1).

The pins of `kalsa_column` are listed below in netlist order.

| Pin | Direction | Rail | Function |
|---|---|---|---|
| PCHB | in | VDDA | precharge and equalise, active low |
| WLB0 to WLB15 | in | VDDA | word-line driver inputs, active low |
| WL0 to WL15 | inout | VDDA | word lines, for the other columns' load |
| WE | in | VDDA | write enable, active high |
| DIN | in | VDDA | write data |
| SAE | in | VDDA | sense enable, active high |
| SLP | in | VDDA | sleep, active high, from the always-on domain |
| DOUT, DOUTB | out | VDDA | restored read data, idle high, one falls |
| VDDA | supply | | array rail |
| VDDW | supply | | word-line driver rail, tied to VDDA |
| VDDS | supply | | sense rail |
| VSS | ground | | |

## 3. Results

The figures below come from `signoff run` of both configurations (`make
signoff`) on a fresh clone. Rows marked extracted simulate the drawn column,
word-line load and return shifters as Magic extracts them, with the kit's
buffers from the kit's layout and the sequencer in Icarus. Rows marked
schematic are specified on the schematic and simulate a block alone. Read
access, read SNM and write are taken with the array at 1.32 V.

| Row | Bench | Netlist | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|---|
| function (bits) | function | extracted | at least 32 | 32 | 32 | 32 | 32 | 32 |
| read_access (ns) | read | extracted | at most 4.0 | 1.44 | 1.58 | 1.36 | 1.44 | 1.49 |
| bitline_split (mV) | read | extracted | at least 100 | 1202 | 1054 | 1300 | 1126 | 1049 |
| write_time (ns) | write | extracted | at most 1.5 | 0.24 | 0.30 | 0.20 | 0.24 | 0.27 |
| read_snm, 30 samples, mean less 3 sigma (mV) | rsnm | schematic | at least 60 | 280 | 281 | 274 | 241 | 311 |
| latch_offset, 40 samples, sigma (mV) | offset | schematic | at most 15 | 8.59 | | | | |
| read_energy, whole read (pJ) | energy | extracted | at most 0.4 | 0.389 | | | | |
| model_split (%) | model | model against extracted | at most 15 | 1.56 | 1.55 | 1.55 | 1.77 | 1.42 |
| standby_leakage, stretch (nA) | leakage | extracted | at most 50 | | | 3.18 | | |
| model_vmin, stretch (V) | model | model | at most 1.25 | | 1.12 | | | |

The sequencer's rows stand at one corner: its testbench against the reference
model gives 0 errors over 4000 cycles and 0 unknown outputs after reset, and
the stock flow gives 0.0089 ns of setup slack, 0.0934 ns of hold slack and no
route violation at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate and 50 ps
of setup and 20 ps of hold clock uncertainty, the host inputs budgeted at a
kit register's clock to output plus 0.10 ns of wire. The capture path from
SAE out to DOUT back has 0.201 ns to spare. The rows of the project's own
are given in the next table, from the same run.

| Row | Bench | Netlist | Limit | Figure |
|---|---|---|---|---|
| function_registered, every corner | function | extracted | at least 32 bits | 32 bits at each |
| function_fast_sequencer and _registered, ff, fast sequencer timing | function_fast | extracted | at least 32 bits | 32 bits each |
| pch_wl_gap, PCHB 90% to WL 10%, every corner | read | extracted | at least 0 ns | 1.13 ns (sf) |
| read_snm_sf_hot, sf, 85 C, 1.32 V, 30 samples | rsnm | schematic | at least 60 mV | 246 mV |
| read_access_mismatch, ss, 10 samples, every sample | read | extracted | at most 4.0 ns | 1.60 ns |
| bitline_split_mismatch, ss, 10 samples, every sample | read | extracted | at least 100 mV | 982 mV |
| write_time_mismatch, ss, 10 samples, every sample | write | extracted | at most 1.5 ns | 0.32 ns |
| read_energy_single, tt, one read between a write and an idle slot | energy | extracted | at most 0.4 pJ | 0.388 pJ |
| sense_rail_first_enable, ff, VDDA at 0 | lshift_novdda | schematic | SAEH at most 10% of VDDS | 0.00014% |
| sense_rail_first_current, ff, VDDA at 0 | lshift_novdda | schematic | at most 1 uA | 2.0 nA |
| sleep_function and _registered, every corner | sleep | extracted | at least 16 bits | 16 bits each |
| sleep_wordline_peak, every corner | sleep | extracted | at most 10% of VDDA at that instant | 4.79% (ss) |
| retention_leakage, ff and fs, 85 C, every supply at 0.55 V, VDDS off, last quarter of a 4 us hold | sleep | extracted | at most 2 nA | 1.02 nA (ff), 0.95 nA (fs) |
| retention_settled, ff and fs, change from the third quarter of the hold to the last | sleep | extracted | at most 10% | 5.2% (ff), 9.4% (fs) |
| hold_snm_retention, 0.55 V, 30 samples, every corner | hsnm | schematic | at least 60 mV | 118 mV (sf) |
| array_rail_first_wordline, every corner | power_up | extracted | at most 10% of VDDA | 0.019% (fs) |
| array_rail_first_current, ff and fs | power_up | extracted | at most 1 uA | 0.028 uA (ff) |
| blocked_write_enable_peak, WE and SAE during a write made with SLP high, every corner | power_up | extracted | at most 10% of VDDA | 0.30% (sf) |
| blocked_write_current, highest 1 ns mean of VDDA and VDDW current in that write, ff and fs | power_up | extracted | at most 1 uA | 0.19 uA (ff) |

Read access counts from WL 50%, and fell from 2.20 to 2.49 ns to 1.33 to
1.52 ns when the word line moved to the falling edge in A, half a cycle after
the edge that opens A, while the sense enable still comes on the S1 edge. It
is now 1.36 to 1.58 ns, since the sense-enable shifter's reset device slows
the sense path by up to 58 ps. Read latency did not improve: from the edge
that opens A to DOUT 50% a read takes 3.79 to 4.39 ns at 1.32 V
(read.clock_to_dout_ns, extracted, the five corners), and the sequencer
registers the data on the edge that closes S2.

The retention current counts every supply that stays up in sleep: VDDA,
VDDW, which stays tied to VDDA at V_RET, the interface cells' supply and the
return shifters' array side. It fell from 4.44 nA at ff and 9.78 nA at fs to
1.02 and 0.95 nA with the cell's pull-ups at 0.42/0.30 um, the return
shifters' input PMOS at 1.25/0.25 um and the word-line drivers' PMOS at
10.5/0.25 um (datasheet, section 3.1). At 0 C nodes left floating in sleep
are still coming back from below ground at the end of the hold, so the
figure there is not a leakage. The power-up bench releases the sequencer's
reset while SLP is still high and has it write the last cell, which SLP must
block. The planted faults that leave one word line or WE ungated by SLP are
caught (105% and 104% of VDDA).

The drawn column's own configuration gives zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match for the column, the
word-line load and the return shifter, and read_access of 1.44, 1.58 and
1.36 ns at tt, ss and ff on the extracted column. The column is 996 um2 with
225 fF of extracted wiring, and the cell pitch along the bitline is 2.84 um.

The read energy counts both rails of the column, the whole word-line driver
and the charge into its input WLB, over the whole read. A read's bitlines,
latch and restored output come back in the precharge cycle of the next
operation, and DOUT or DOUTB reaches 50% after the next edge that opens A,
so the energy bench counts a single read from its A edge across the idle
slot after it (0.388 pJ) and a read that follows a read from its A edge to
the next (0.389 pJ), and read_energy takes the larger. At tt that read draws
82.5 fC from VDDA, 79.5 fC from the word-line drivers' VDDW, 68.3 fC from
VDDS and 28.1 fC into WLB (energy.vdda_fc, vddw_fc, vdds_fc, wlb_fc,
extracted). The sense-enable shifter takes upb high straight from SAE, so
that SAEH falls 0.19 ns after SAE at tt, before the precharge has lifted the
discharged bitline into the latch. The return shifters, whose inputs idle
high, are the cell without that device (kalsa_rshift). The sense path from
SAE to the restored output (read.sense_ns) takes 1.00 ns at ss on the
extracted column. signoff passes model_split with a note that the model bench
simulates four leaf blocks (bitcell, word-line driver, latch and restore
buffer) from their SPICE netlists with no layout extracted, and its table
marks the row met on the schematic. The split the model is compared with is
the extracted column's. The stretch rows are printed and gate nothing.

The waveform below is a read of a stored 0 at tt on the extracted column
(`make plots`, phases from the sequencer). PCHB rises early in A and lifts
both bitlines about 60 mV above VDDA. Half a cycle later the word line opens
and BL falls, and in S1 the latch enable SAEH swings to VDDS while DOUT falls
from VDDA. The word line closes about 1.3 ns after SAEH rises, half a cycle
into S1. The high bitline BLB drops as BL falls and again when the latch
fires (kickback). In the next P SAEH falls as the precharge starts to lift
BL, and DOUT comes back after the next edge that opens A.

![Read at tt](doc/read_tt.png)

The drawn column is shown below (`make plots`, from the GDS that
`make layout` writes). The word-line drivers stand at the left of the sixteen
cells, and the precharge, write driver, sense latch, level shifter and restore
buffers below them.

![Layout of the column](doc/layout.png)

## 4. Sign-off and tests

The project needs the `signoff` command, which judges every row of the
specification at every locked corner and prints a verdict as its last line.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item
stands in `signoff/pending` with its reason. The project also needs ngspice,
Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the stock flow
under `FLOW_HOME`, and the SKY130 kit under `PDK_ROOT`. There are two
configurations: `signoff/kalsa.toml` (kind models) holds every row of the
specification and the project's own rows, and `signoff/kalsa_column.toml`
(kind analog) checks the drawn column's DRC and LVS and its headline row.

Two commands do all the set-up on a fresh machine:

```
make typical    # runs the column at the typical corner (checkerboard write and read)
make test       # unit tests, then signoff run -v on each configuration in signoff/
```

`make test` draws the layout, types out the decks and compiles the sequencer
for d_cosim before sign-off. `.ci/run` installs what it uses and calls
`make test`. Longer runs are make targets outside CI: `make plots` (read
waveform and layout picture), `make model-plots` (the model's curves at ss)
and `make dualrail` (the comparison with three-quarter-rail precharge).

## 5. Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the column |
| layout/ | the Magic script that draws the column, its word-line load and the return shifter, and the script of its picture |
| rtl/ | the sequencer |
| tb/ | the sequencer's testbench and reference model |
| flow/ | the sequencer's stock-flow configuration, constraints and timing script |
| bench/ | plain ngspice decks of the blocks, the capture-path deck (bench/seq) and the dual-rail comparison (bench/dualrail) |
| bench/column/ | column benches and their harness, typed out by `kalsa/decks.py` |
| bench/cosim/ | the sequencer's wrapper for d_cosim |
| kalsa/ | bench sequence, deck generator, figure scripts, error model, flow and comparison scripts |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, sequencer, review table, design failures, corner crossings, plots |
