* ==============================================================================
* kalsa_wdrv.spice  Write driver, two NMOS stacks on the bitlines
* ==============================================================================

.subckt kalsa_wdrv BL BLB WE DIN VDDA VSS

* ------------------------------------------------------------------------------
* Data inverter
* ------------------------------------------------------------------------------
* The PMOS that can be off in standby (XMPI, XMPW2) use L = 0.25 um. At
* L = 0.15 um their off current at ff, 85 C would be more than 20 times larger,
* several nA, against the column's 50 nA standby budget. XMPW1 is on in
* standby and keeps L = 0.15 um.
XMPI  dinb DIN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0  l=0.25 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ dinb rise sets the DIN = 0 write
XMNI  dinb DIN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-down

* ------------------------------------------------------------------------------
* WE delay
* ------------------------------------------------------------------------------
* DIN and WE change on the same clock edge. WE passes two stages against the
* one stage on DIN, so the stack gates see the new data before WE, and the
* bitline that must stay high is not pulled by the old data. The falling WE
* edge opens the precharge phase, so XMPW1 is wide to release the bitline
* early. XMNW1 is widened to hold the write against it, and it is off in
* standby, so it uses L = 0.18 um, which leaks 25 times less than
* L = 0.15 um at ff, 85 C for 14% less drive.
XMPW1 wen  WE   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ release edge, wen rise
XMNW1 wen  WE   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.18 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ wen fall, sets the write start
XMPW2 wei  wen  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.0  l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ wei rise, both stack gates
XMNW2 wei  wen  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the stacks off, wider only loads wen

* ------------------------------------------------------------------------------
* BL stack, on for DIN = 0
* ------------------------------------------------------------------------------
* WE device on the bitline so that only its drain loads BL in a read.
XMNWL BL   wei  nbl  VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ shared drain halves BL junction
XMNDL nbl  dinb VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ matches the WE device

* ------------------------------------------------------------------------------
* BLB stack, on for DIN = 1
* ------------------------------------------------------------------------------
XMNWB BLB  wei  nblb VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ shared drain halves BLB junction
XMNDB nblb DIN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ matches the WE device

.ends kalsa_wdrv
