* ==============================================================================
* kalsa_wldrv.spice  Word-line driver inverter
* ==============================================================================

.subckt kalsa_wldrv WLB WL VDDA VSS

* ------------------------------------------------------------------------------
* Pull-up
* ------------------------------------------------------------------------------
* Off in sleep with the retention rail across it. L = 0.25 um leaks 11 pA at
* fs, 85 C, 0.55 V against 63 pA at 7.0/0.20. Three fingers of 3.5 um keep
* the rise of 7.0/0.20 and the driver's width.
XMP  WL  WLB  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=10.5 l=0.25 nf=3 ad=2.03  as=2.03   pd=15.16 ps=15.16

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------
XMN  WL  WLB  VSS   VSS   sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ fall well inside the rise budget

.ends kalsa_wldrv
