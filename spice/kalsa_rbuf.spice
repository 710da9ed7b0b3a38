* ==============================================================================
* kalsa_rbuf.spice  Restore buffer, two inverters skewed for falling output
* ==============================================================================

.subckt kalsa_rbuf IN OUT VDDA VSS

* ------------------------------------------------------------------------------
* First inverter, fast rise
* ------------------------------------------------------------------------------
* IN idles at VDDS, above VDDA, so the PMOS is held hard off and the NMOS only
* has to hold mid low between reads.
XMP1  mid IN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ rising mid, small latch load
XMN1  mid IN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset only

* ------------------------------------------------------------------------------
* Second inverter, fast fall
* ------------------------------------------------------------------------------
XMP2  OUT mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores OUT within the P cycle
XMN2  OUT mid VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 20 fF fall
.ends kalsa_rbuf
