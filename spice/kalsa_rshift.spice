* ==============================================================================
* kalsa_rshift.spice  Return shifter of DOUT or DOUTB to VDDS
* ==============================================================================
* kalsa_lshift without XMPF, whose gate would sit at VDDA below its VDDS
* source while DOUT idles high and pass up to 0.5 uA at 85 C. The falling OUT
* is the read capture edge, on which XMPI raises inb. XMPI stands off across
* the retention rail in sleep. XMH holds upb at VDDS, and so OUT low, while
* VDDA is off. With VDDA up its gate is at most 0.57 V below its source, and
* it passes about 50 pA against the 140 uA of XMN1 at fs, 0 C, 1.89 V.

.subckt kalsa_rshift IN OUT VDDA VDDS VSS

* ---- input inverter on VDDA ------------------------------------------------
XMNI  inb  IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small input load on DOUT
XMPI  inb  IN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ L = 0.25 leaks 3.5 pA in sleep at fs, 85 C against 2.2 nA at 0.42/0.15; the width keeps the capture edge

* ---- pull-down pair --------------------------------------------------------
XMN1  upb  IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds upb low while DOUT idles high; the size of kalsa_lshift, which is drawn from one table
XMN2  up   inb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overcomes XMP2 on the capture edge

* ---- cross-coupled PMOS on VDDS --------------------------------------------
XMP1  upb  up   VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, raises upb on the capture edge; the size of kalsa_lshift
XMP2  up   upb  VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, shuts XMP1 off once upb falls

* ---- hold while VDDA is off ------------------------------------------------
XMH   upb  VDDA VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, 8 uA with VDDA at 0 at fs, 0 C

* ---- output inverter on VDDS -----------------------------------------------
XMNO  OUT  upb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls OUT down on the capture edge
XMPO  OUT  upb  VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.6  l=0.18 ad=0.174  as=0.174  pd=1.78 ps=1.78 $ holds OUT high while DOUT idles high; the size of kalsa_lshift

.ends kalsa_rshift
