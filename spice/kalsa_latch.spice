* ==============================================================================
* kalsa_latch.spice  Input-gated StrongARM sense latch on VDDS
* ==============================================================================
* OUT sits on the BLB side, so the output on the side of the higher bitline
* falls. BL and BLB reach gates only and the latch draws no bitline current.
* The inner nodes have no reset device. In reset they charge through the
* cross-coupled NMOS to about a threshold below VDDS on both sides alike, which
* saves a third of the latch's charge and leaves the offset unchanged.

.subckt kalsa_latch BL BLB SAEH OUT OUTB VDDS VSS

* ---- tail ------------------------------------------------------------------
XMT   tail      SAEH VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SAEH load against fire time, outside the offset path

* ---- input pair ------------------------------------------------------------
XMI1  inner_bl  BL   tail      VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.30 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ 5.3 mV Vth sigma, the main offset term
XMI2  inner_blb BLB  tail      VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.30 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ 5.3 mV Vth sigma, the main offset term

* ---- cross-coupled NMOS ----------------------------------------------------
XMN1  OUTB      OUT  inner_bl  VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.30 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ largest gate on the outputs; 1.0 um raised the offset sigma to 9.8 mV
XMN2  OUT       OUTB inner_blb VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.30 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ largest gate on the outputs; 1.0 um raised the offset sigma to 9.8 mV

* ---- cross-coupled PMOS ----------------------------------------------------
XMP1  OUTB      OUT  VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ late in the decision, only restores the high output
XMP2  OUT       OUTB VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ late in the decision, only restores the high output

* ---- reset -----------------------------------------------------------------
XMR1  OUTB      SAEH VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the output and inner node within P
XMR2  OUT       SAEH VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the output and inner node within P

.ends kalsa_latch
