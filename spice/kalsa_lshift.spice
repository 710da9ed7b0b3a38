* ==============================================================================
* kalsa_lshift.spice  Sense-enable level shifter from VDDA to VDDS
* ==============================================================================
* Both cross-coupled PMOS are weak, so the pull-downs meet little contention.
* On its own the pair lets OUT fall about 0.5 ns after IN, while the precharge
* that starts on the same edge already lifts the discharged bitline into the
* still enabled latch and drains its inner node through the tail. XMPF raises
* upb straight from IN and cuts that to about 0.2 ns. With IN high at VDDA its
* gate is 0.4 to 0.57 V below its source, and it passes up to 0.5 uA against
* XMN1 at 85 C, but only while SAE is high in S. XMH holds upb at VDDS, and so
* OUT low, while VDDA is off, and passes about 50 pA with VDDA up.

.subckt kalsa_lshift IN OUT VDDA VDDS VSS

* ---- input inverter on VDDA ------------------------------------------------
XMNI  inb  IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small input load on SAE
XMPI  inb  IN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the size of kalsa_rshift, whose capture edge it sets, since both are drawn from one table

* ---- pull-down pair --------------------------------------------------------
XMN1  upb  IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ firing side, three times the XMP1 current at fs, 0 C, 1.89 V
XMN2  up   inb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overcomes XMP2 on the reset edge

* ---- cross-coupled PMOS on VDDS --------------------------------------------
XMP1  upb  up   VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, raises upb within P; a longer channel costs crowbar charge downstream
XMP2  up   upb  VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, shuts XMP1 off once upb falls

* ---- reset from IN ---------------------------------------------------------
XMPF  upb  IN   VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 23 fJ less per read at tt and 34 ps on the sense delay at ss; L = 0.18 um saved 21 fJ

* ---- hold while VDDA is off ------------------------------------------------
XMH   upb  VDDA VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, 8 uA with VDDA at 0 at fs, 0 C

* ---- output inverter on VDDS -----------------------------------------------
XMNO  OUT  upb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets SAEH within P
XMPO  OUT  upb  VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.6  l=0.18 ad=0.174  as=0.174  pd=1.78 ps=1.78 $ raises SAEH; off in standby, where L = 0.15 um leaked ten times more at ff, 85 C

.ends kalsa_lshift
