* ==============================================================================
* kalsa_latch.spice  Input-gated StrongARM sense latch on VDDS
* ==============================================================================
* OUT sits on the BLB side, so the output on the side of the higher bitline
* falls. BL and BLB reach gates only and the latch draws no bitline current.

.subckt kalsa_latch BL BLB SAEH OUT OUTB VDDS VSS

* ---- tail ------------------------------------------------------------------
XMT   tail      SAEH VSS       VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ fast fire, outside the offset path

* ---- input pair ------------------------------------------------------------
XMI1  inner_bl  BL   tail      VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.30 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ 5.3 mV Vth sigma for about 6 fF on the bitline
XMI2  inner_blb BLB  tail      VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.30 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ 5.3 mV Vth sigma for about 6 fF on the bitline

* ---- cross-coupled NMOS ----------------------------------------------------
XMN1  OUTB      OUT  inner_bl  VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.30 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ 6 mV Vth sigma; at 1.0/0.20 this pair added 8 mV of offset
XMN2  OUT       OUTB inner_blb VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.30 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ 6 mV Vth sigma; at 1.0/0.20 this pair added 8 mV of offset

* ---- cross-coupled PMOS ----------------------------------------------------
XMP1  OUTB      OUT  VDDS      VDDS sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ late in the decision, a longer channel left the offset unchanged
XMP2  OUT       OUTB VDDS      VDDS sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ late in the decision, a longer channel left the offset unchanged

* ---- reset -----------------------------------------------------------------
XMR1  OUTB      SAEH VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78 $ restores the output well within P
XMR2  OUT       SAEH VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78 $ restores the output well within P
XMR3  inner_bl  SAEH VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the last decision from the inner node
XMR4  inner_blb SAEH VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the last decision from the inner node

.ends kalsa_latch
