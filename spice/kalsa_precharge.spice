* ==============================================================================
* kalsa_precharge.spice  Bitline precharge and equaliser
* ==============================================================================

.subckt kalsa_precharge BL BLB PCHB VDDA

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------
XMPBL   BL   PCHB  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ restores BL from 0 in under 1 ns at sf
XMPBLB  BLB  PCHB  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ restores BLB from 0 in under 1 ns at sf

* ------------------------------------------------------------------------------
* Equaliser
* ------------------------------------------------------------------------------
XMEQ    BL   PCHB  BLB   VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the precharge pair sets the restore

.ends kalsa_precharge
