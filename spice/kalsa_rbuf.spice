* ==============================================================================
* kalsa_rbuf.spice  Restore buffer, two inverters skewed for falling output
* ==============================================================================

.subckt kalsa_rbuf IN OUT VDDA VSS

* ------------------------------------------------------------------------------
* First inverter, fast rise
* ------------------------------------------------------------------------------
* IN idles at VDDS, above VDDA, so the PMOS is held hard off and the NMOS only
* has to hold mid low between reads.
XMP1  mid IN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ rising mid; turns on only once IN is below about 0.5 V
XMN1  mid IN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset only

* ------------------------------------------------------------------------------
* Second inverter, fast fall
* ------------------------------------------------------------------------------
XMP2  OUT mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores OUT within P, small load on mid
XMN2  OUT mid VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ 20 fF fall
.ends kalsa_rbuf
