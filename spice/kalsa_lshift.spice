* ==============================================================================
* kalsa_lshift.spice  Level shifter from VDDA to VDDS
* ==============================================================================
* Only the rising OUT is timed, since the falling edge resets the latch and has
* the P and A phases to finish. Both cross-coupled PMOS are therefore weak, so
* the pull-downs meet little contention. XMH holds upb at VDDS, and so OUT low,
* while VDDA is off. With VDDA up its gate is less than 0.6 V below its source,
* so it passes only nanoamps against XMN1.

.subckt kalsa_lshift IN OUT VDDA VDDS VSS

* ---- input inverter on VDDA ------------------------------------------------
XMNI  inb  IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small input load on SAE
XMPI  inb  IN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives only the reset edge

* ---- pull-down pair --------------------------------------------------------
XMN1  upb  IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ firing side, about 14 times the XMP1 drive at fs, 0 C, 1.89 V
XMN2  up   inb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overcomes XMP2 on the reset edge

* ---- cross-coupled PMOS on VDDS --------------------------------------------
XMP1  upb  up   VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, raises upb within P; a longer channel costs crowbar charge downstream
XMP2  up   upb  VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, shuts XMP1 off once upb falls

* ---- hold while VDDA is off ------------------------------------------------
XMH   upb  VDDA VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, loses to XMN1 by three decades with VDDA up

* ---- output inverter on VDDS -----------------------------------------------
XMNO  OUT  upb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets SAEH within P
XMPO  OUT  upb  VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises SAEH; off in standby, and at L = 0.15 um leaked 62 nA at ff, 85 C

.ends kalsa_lshift
