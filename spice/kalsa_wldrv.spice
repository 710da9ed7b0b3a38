* ==============================================================================
* kalsa_wldrv.spice  Word-line driver inverter
* ==============================================================================

.subckt kalsa_wldrv WLB WL VDDA VSS

* ------------------------------------------------------------------------------
* Pull-up
* ------------------------------------------------------------------------------
* L = 0.20 leaks over two hundred times less than L = 0.15 at ff, 85 C for
* half the drive. Width sets the 10 to 90% rise near 260 ps at sf, 0 C.
XMP  WL  WLB  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=7.0  l=0.20 nf=2 ad=1.015 as=2.03   pd=7.58  ps=15.16

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------
XMN  WL  WLB  VSS   VSS   sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ fall well inside the rise budget

.ends kalsa_wldrv
