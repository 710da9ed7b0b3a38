# KALSA dual-rail SRAM column

KALSA is one column of a low-power SRAM for the packet buffer of a 2.4 GHz
radio SoC on SKY130. Sixteen 6T cells sit on a scaled array rail VDDA
(1.32 to 1.5 V). The bitlines precharge to the full array rail, and a
cross-coupled sense latch on its own higher rail VDDS (1.71 to 1.89 V) reads
them through its input gates. Its result is restored to the array level by two
inverter buffers, each driving 20 fF. A SystemVerilog sequencer on VDDS turns
a clock and a request into the column's phases and registers the read data.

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
A (one word line high, write data driven when WE is high) and S in two
cycles, S1 and S2 (sense enable high for a read, write held). The column
idles in P. A stored 0 (cell node `q` low) discharges BL, so DOUT falls; a
stored 1 makes DOUTB fall. Both outputs idle high. The sequencer
(`rtl/kalsa_seq.sv`) registers DOUT and DOUTB on the edge that closes S2,
through two level shifters, and gives out rdata and rerr one cycle later. S
takes two cycles because one cycle does not leave the returned data enough
time at the slow corner. VDDS must be up, with rst_n low, before VDDA rises,
and must not be switched off while VDDA is up (datasheet, section 3.1).

The pins of `kalsa_column` are listed below in netlist order.

| Pin | Direction | Rail | Function |
|---|---|---|---|
| PCHB | in | VDDA | precharge and equalise, active low |
| WLB0 to WLB15 | in | VDDA | word-line driver inputs, active low |
| WL0 to WL15 | inout | VDDA | word lines, for the other columns' load |
| WE | in | VDDA | write enable, active high |
| DIN | in | VDDA | write data |
| SAE | in | VDDA | sense enable, active high |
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
| read_access (ns) | read | extracted | at most 4.0 | 2.35 | 2.33 | 2.35 | 2.20 | 2.49 |
| bitline_split (mV) | read | extracted | at least 100 | 1222 | 1152 | 1304 | 1137 | 1170 |
| write_time (ns) | write | extracted | at most 1.5 | 0.40 | 0.45 | 0.36 | 0.35 | 0.51 |
| read_snm, 30 samples, mean less 3 sigma (mV) | rsnm | schematic | at least 60 | 293 | 290 | 290 | 251 | 323 |
| latch_offset, 40 samples, sigma (mV) | offset | schematic | at most 15 | 9.11 | | | | |
| read_energy (pJ) | energy | extracted | at most 0.4 | 0.342 | | | | |
| model_split (%) | model | model against extracted | at most 15 | 1.56 | 1.56 | 1.57 | 1.78 | 1.43 |
| standby_leakage, stretch (nA) | leakage | extracted | at most 50 | | | 6.33 | | |
| model_vmin, stretch (V) | model | model | at most 1.25 | | 1.12 | | | |

The sequencer's rows stand at one corner: its testbench against the reference
model gives 0 errors over 4024 cycles and 0 unknown outputs after reset, and
the stock flow gives 0.0094 ns of setup slack, 0.0073 ns of hold slack and no
route violation at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate. The
capture path from SAE out to DOUT back has 0.585 ns to spare. The rows of the
project's own are given in the next table, from the same run.

| Row | Bench | Netlist | Limit | Figure |
|---|---|---|---|---|
| function_registered, every corner | function | extracted | at least 32 bits | 32 bits at each |
| read_snm_sf_hot, sf, 85 C, 1.32 V, 30 samples | rsnm | schematic | at least 60 mV | 259 mV |
| read_access_mismatch, fs, 10 samples, every sample | read | extracted | at most 4.0 ns | 2.52 ns |
| bitline_split_mismatch, fs, 10 samples, every sample | read | extracted | at least 100 mV | 1165 mV |
| write_time_mismatch, fs, 10 samples, every sample | write | extracted | at most 1.5 ns | 0.56 ns |
| sense_rail_first_enable, ff, VDDA at 0 | lshift_novdda | schematic | SAEH at most 10% of VDDS | 0.00014% |
| sense_rail_first_current, ff, VDDA at 0 | lshift_novdda | schematic | at most 1 uA | 1.8 nA |

The drawn column's own configuration gives zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match for the column, the
word-line load and the return shifter, and read_access of 2.35, 2.33 and
2.35 ns at tt, ss and ff on the extracted column. The column is 956 um2 with
193 fF of extracted wiring, and the cell pitch along the bitline is 2.84 um.

The read energy counts both rails of the column, the whole word-line driver
and the charge into its input WLB. At tt the read draws 56.3 fC from VDDA,
74.0 fC from the word-line drivers' VDDW, 73.4 fC from VDDS and 19.6 fC into
WLB (energy.vdda_fc, vddw_fc, vdds_fc, wlb_fc, extracted). The sense path from
SAE to the restored output (read.sense_ns) takes 0.83 ns at ss on the
extracted column. signoff reports model_split as passed, with a note that
the model bench simulates four leaf blocks from their schematics for its
parameters. The split it compares with is the extracted column's. The stretch
rows are printed and gate nothing.

The waveform below is a read of a stored 0 at tt on the extracted column
(`make plots`, phases from the sequencer). PCHB rises late in A and lifts
both bitlines about 70 mV above VDDA, the word line opens and BL falls, and
in S1 the latch enable SAEH swings to VDDS while DOUT falls from VDDA. The
word line closes about 0.5 ns after SAEH rises. The high bitline BLB drops as
BL falls and again when the latch fires (kickback).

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
