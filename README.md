# KALSA dual-rail SRAM column

KALSA is one column of a low-power SRAM for the packet buffer of a 2.4 GHz
radio SoC on SKY130. Sixteen 6T cells sit on a scaled array rail VDDA
(1.32 to 1.5 V). The bitlines precharge to the full array rail, and a
cross-coupled sense latch on its own higher rail VDDS (1.71 to 1.89 V) reads
them through its input gates. Its result is restored to the array level by two
inverter buffers, each driving 20 fF. The latch takes its speed and offset
margin from its own rail rather than from a precharge level below VDDA.

Every device is `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8`. The
first cut is schematic only. Corners, mismatch closure, layout, the error
model and the sequencer follow.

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

A 500 MHz clock gives three phases for every operation, each one cycle long:
P (precharge, PCHB low), A (one word line high, write data driven when WE is
high) and S (sense enable high for a read, write held). The column idles in
P. A stored 0 (cell node `q` low) discharges BL, so DOUT falls; a stored 1
makes DOUTB fall. Both outputs idle high.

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

The figures below are schematic, from `signoff sim signoff/kalsa.toml BENCH
--corner CORNER` runs of the bench named, at the five locked corners unless
the row names fewer. The layout is not drawn yet, so no figure is extracted.
Read access, split and write are taken with the array at 1.32 V.

| Row | Bench | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| function | function | 32 bits | 32 | 32 | 32 | 32 | 32 |
| read_access | read | at most 4.0 ns | 2.27 | 2.31 | 2.25 | 2.21 | 2.33 |
| bitline_split | read | at least 100 mV | 1377 | 1295 | 1469 | 1282 | 1311 |
| write_time | write | at most 1.5 ns | 0.18 | 0.22 | 0.17 | 0.17 | 0.29 |
| read_snm, 30 samples, mean less 3 sigma | rsnm | at least 60 mV | 293 | 290 | 290 | 251 | 323 |
| latch_offset, 40 samples, sigma | offset | at most 15 mV | 9.1 | | | | |
| read_energy | energy | at most 0.4 pJ | 0.350 | | | | |
| standby_leakage (stretch) | leakage | at most 50 nA | | | 67.2, missed | | |

The read energy counts both rails of the column and the whole word-line
driver. The drivers' own supply charge in a read is 46.8 fC at tt
(energy.wldrv_fc). The project's own row read_snm_sf_hot gives 259 mV at sf,
85 C, 1.32 V. The sense path from SAE to the restored output (read.sense_ns)
takes 0.58 ns at ss. The model, the sequencer and the layout are not built
yet, and their rows stand in signoff/pending.

The waveform below is a read of a stored 0 at tt (`make plots`, schematic).
The word line opens in A, BL falls, and in S the latch enable SAEH swings to
VDDS while DOUT falls from VDDA.

![Read at tt](doc/read_tt.png)

## 4. Sign-off and tests

The project needs the `signoff` command, which judges every row of the
specification at every locked corner and prints a verdict as its last line.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item
stands in `signoff/pending` with its reason. The project also needs ngspice
and the SKY130 kit under `PDK_ROOT`.

Two commands do all the set-up on a fresh machine:

```
make typical    # runs the column at the typical corner (checkerboard write and read)
make test       # unit tests, then signoff run -v on each configuration in signoff/
```

`.ci/run` installs what it uses and calls `make test`.

## 5. Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the column |
| bench/ | plain ngspice decks of the blocks |
| bench/column/ | column benches and their harness, typed out by `kalsa/decks.py` |
| kalsa/ | bench sequence, deck generator, figure and read-SNM scripts |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, with their inputs in tests/cases |
| doc/ | review table, design failures, corner crossings |
