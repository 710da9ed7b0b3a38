* ==============================================================================
* kalsa_wlload.spice  Word-line gate load of fifteen other columns
* ==============================================================================

.subckt kalsa_wlload WL VDDA VSS

* ------------------------------------------------------------------------------
* Pass gates of fifteen cells
* ------------------------------------------------------------------------------
* Drain and source of each side sit on one rail, so the load never conducts
* between rails. Fifteen fingers of the cell's pass gate each.
XMLOW   VSS   WL  VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.30 l=0.30 nf=15 ad=0.9744 as=0.9744 pd=11.36 ps=11.36  $ side holding 0
XMHIGH  VDDA  WL  VDDA  VSS  sky130_fd_pr__nfet_01v8 w=6.30 l=0.30 nf=15 ad=0.9744 as=0.9744 pd=11.36 ps=11.36  $ side holding 1

.ends kalsa_wlload
