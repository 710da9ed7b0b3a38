* ==============================================================================
* kalsa_bitcell.spice  Six-transistor SRAM cell
* ==============================================================================

.subckt kalsa_bitcell BL BLB WL VDDA VSS

* ------------------------------------------------------------------------------
* Pass gates
* ------------------------------------------------------------------------------
* L = 0.30 holds the threshold sigma near 25 mV. At minimum size the kit's
* mismatch factor gives 55 mV.
XMPGL  BL   WL  q    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPGR  BLB  WL  qb   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Pull-downs
* ------------------------------------------------------------------------------
XMPDL  q    qb  VSS  VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.20 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ read ratio about 3.5 over pass gate
XMPDR  qb   q   VSS  VSS   sky130_fd_pr__nfet_01v8 w=1.00 l=0.20 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ read ratio about 3.5 over pass gate

* ------------------------------------------------------------------------------
* Pull-ups
* ------------------------------------------------------------------------------
XMPUL  q    qb  VDDA VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L = 0.30 for retention, 16x less leakage than L = 0.20 at fs, 85 C
XMPUR  qb   q   VDDA VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L = 0.30 for retention, 16x less leakage than L = 0.20 at fs, 85 C

.ends kalsa_bitcell
