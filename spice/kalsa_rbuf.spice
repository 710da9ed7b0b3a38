* ==============================================================================
* kalsa_rbuf.spice  Restore buffer, held high in sleep
* ==============================================================================

.subckt kalsa_rbuf IN SLP OUT VDDA VSS

* ------------------------------------------------------------------------------
* First stage, NOR of IN and SLP
* ------------------------------------------------------------------------------
* IN idles at VDDS, above VDDA, so XMP1 is held hard off and the NMOS only
* have to hold mid low between reads. With VDDS off IN falls to about 0 V and
* XMP1 turns on, so in sleep XMPS cuts the pull-up and XMNS holds mid low
* whatever IN does.
* XMPS is off in sleep and uses L = 0.25 um, which leaks about 2000 times less
* than L = 0.15 um at ff, 85 C, 0.6 V. It sits in the read path, where its
* drop lowers the source of XMP1 and slows the rise of mid, so it is wide.
XMPS  x   SLP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12.0 l=0.25 nf=8 ad=1.74   as=2.175  pd=14.32 ps=17.9 $ 13 ps on the sense delay at ss, 30 ps at half the width
XMP1  mid IN  x    VDDA sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=2 ad=0.2175 as=0.435  pd=2.08  ps=4.16 $ rising mid, shared drain halves its junction on mid
XMN1  mid IN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.0609 as=0.1218 pd=0.71  ps=1.42 $ reset only
XMNS  mid SLP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.0609 as=0.1218 pd=0.71  ps=1.42 $ holds mid in sleep, drain shared with XMN1

* ------------------------------------------------------------------------------
* Second stage, fast fall
* ------------------------------------------------------------------------------
XMP2  OUT mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42 $ small load on mid; OUT is back at 50% 1.9 to 3.7 ns after the edge that opens P, in A of the next operation at tt and the slow corners
XMN2  OUT mid VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58 $ 20 fF fall
.ends kalsa_rbuf
