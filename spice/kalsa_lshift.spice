* ==============================================================================
* kalsa_lshift.spice  Level shifter from VDDA to VDDS
* ==============================================================================
* The halves are skewed on purpose. The upb side fires the output on a rising
* IN, so its pull-down is the strongest device and its pull-up the strongest
* PMOS, which still switches at fs, 0 C, 1.32 V and 1.89 V with a pull-up three
* times larger. The up side only has to let go, so its PMOS is a weak keeper.
* While VDDA is still off, both inner nodes float near VDDS less a threshold and
* OUT sits near mid-rail until VDDA comes up and the pair resolves.

.subckt kalsa_lshift IN OUT VDDA VDDS VSS

* ---- input inverter on VDDA ------------------------------------------------
XMNI  inb  IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78 $ not in the firing path
XMPI  inb  IN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ weak PMOS at the array rail, sets the falling output

* ---- pull-down pair --------------------------------------------------------
XMN1  upb  IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ beats XMP1 at fs, 0 C, 1.89 V; shared drain halves the upb load
XMN2  up   inb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ about seven times the XMP2 keeper at the crossing

* ---- cross-coupled PMOS on VDDS --------------------------------------------
XMP1  upb  up   VDDS VDDS sky130_fd_pr__pfet_01v8 w=2.0  l=0.30 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ long channel; wide enough to raise upb within budget at ss
XMP2  up   upb  VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long channel

* ---- output inverter on VDDS -----------------------------------------------
XMNO  OUT  upb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ low threshold for the slow upb rise
XMPO  OUT  upb  VDDS VDDS sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ raises SAEH on the latch tail gate

.ends kalsa_lshift
