* ==============================================================================
* kalsa_latch.spice  Input-gated StrongARM sense latch on VDDS
* ==============================================================================
* OUT sits on the BLB side, so the output on the side of the higher bitline
* falls. BL and BLB reach gates only and the latch draws no bitline current.
* The inner nodes have no reset device, which saves 11 fJ and 40 ps per sense.
* In reset they charge through the cross-coupled NMOS to about a threshold
* below VDDS. They only come out equal because both bitlines are precharged to
* VDDA during the reset. A split held on the bitlines through the reset leaves
* a memory of the last read, 32 mV of offset between the two values at a
* 0.3 V split.

.subckt kalsa_latch BL BLB SAEH OUT OUTB VDDS VSS

* ---- tail ------------------------------------------------------------------
XMT   tail      SAEH VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SAEH load against fire time, outside the offset path

* ---- input pair ------------------------------------------------------------
XMI1  inner_bl  BL   tail      VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.30 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ 5.3 mV Vth sigma, the main offset term
XMI2  inner_blb BLB  tail      VSS  sky130_fd_pr__nfet_01v8 w=2.5  l=0.30 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ 5.3 mV Vth sigma, the main offset term

* ---- cross-coupled NMOS ----------------------------------------------------
XMN1  OUTB      OUT  inner_bl  VSS  sky130_fd_pr__nfet_01v8 w=1.2  l=0.30 ad=0.348  as=0.348  pd=2.98 ps=2.98 $ largest gate on the outputs; 1.0 um gave 9.7 mV offset sigma
XMN2  OUT       OUTB inner_blb VSS  sky130_fd_pr__nfet_01v8 w=1.2  l=0.30 ad=0.348  as=0.348  pd=2.98 ps=2.98 $ largest gate on the outputs; 1.0 um gave 9.7 mV offset sigma

* ---- cross-coupled PMOS ----------------------------------------------------
XMP1  OUTB      OUT  VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ late in the decision, only restores the high output
XMP2  OUT       OUTB VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ late in the decision, only restores the high output

* ---- reset -----------------------------------------------------------------
XMR1  OUTB      SAEH VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the output, and the inner node through XMN1 or XMN2, before the next SAE
XMR2  OUT       SAEH VDDS      VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores the output, and the inner node through XMN1 or XMN2, before the next SAE

.ends kalsa_latch
