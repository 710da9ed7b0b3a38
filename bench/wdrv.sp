KALSA write driver: bitline fall and standby leakage

* ==============================================================================
* wdrv.sp  Write driver bitline fall and standby leakage
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdda  vdda  0     {vdd}
Vss1  vss1  0     0
Vss0  vss0  0     0

* ------------------------------------------------------------------------------
* Phase sources
* ------------------------------------------------------------------------------
* Precharge ends at 2.0 ns. WE, DIN and the word line all switch at 2.5 ns,
* as the sequencer launches them, so each case idles with the other data value.
Vpch  pchs  0     pwl(0 0 2.0n 0 2.05n {vdd})
Vwe   wes   0     pwl(0 0 2.5n 0 2.55n {vdd})
Vdin1 din1s 0     pwl(0 0 2.5n 0 2.55n {vdd})
Vdin0 din0s 0     pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
Vwlb  wlbs  0     pwl(0 {vdd} 2.5n {vdd} 2.55n 0)

Rpch  pchs  pcha  200
Rwe   wes   wea   200
Rdin1 din1s din1a 200
Rdin0 din0s din0a 200
Rwlb  wlbs  wlba  200

* ------------------------------------------------------------------------------
* Kit buffers on VDDA
* ------------------------------------------------------------------------------
Xbpch pcha  0 0 vdda vdda pchb  sky130_fd_sc_hd__buf_2
Xbwe1 wea   0 0 vdda vdda we1   sky130_fd_sc_hd__buf_2
Xbwe0 wea   0 0 vdda vdda we0   sky130_fd_sc_hd__buf_2
Xbdn1 din1a 0 0 vdda vdda din1  sky130_fd_sc_hd__buf_2
Xbdn0 din0a 0 0 vdda vdda din0  sky130_fd_sc_hd__buf_2
Xbwl  wlba  0 0 vdda vdda wlb   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Stand-in word line and cells
* ------------------------------------------------------------------------------
* The cell and word-line driver are other blocks. These stand-ins follow their
* planned sizes (pass gate 0.42/0.30, pull-down 1.0/0.20, pull-up taken as
* 0.42/0.15) so that the bitline fights a cell and the write time can be
* estimated. The word line rises in about 200 ps at sf, inside its 300 ps plan.
XWLP  wl   wlb  vdda vdda sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XWLN  wl   wlb  0    0    sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Cwl   wl   0    30f

.subckt standin_cell bl blb wl vdda vss
XPGL  bl   wl   q    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGR  blb  wl   qb   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDL  q    qb   vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.20 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPDR  qb   q    vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.20 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPUL  q    qb   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUR  qb   q    vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends standin_cell

* ------------------------------------------------------------------------------
* DIN = 1 case, BLB pulled low
* ------------------------------------------------------------------------------
XP1L  bl1  pchb vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1B  blb1 pchb vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbl1  bl1  0    18f
Cblb1 blb1 0    18f
Xdrv1 bl1  blb1 we1  din1 vdda vss1 kalsa_wdrv
Xcel1 bl1  blb1 wl   vdda 0    standin_cell

* ------------------------------------------------------------------------------
* DIN = 0 case, BL pulled low
* ------------------------------------------------------------------------------
XP0L  bl0  pchb vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0B  blb0 pchb vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbl0  bl0  0    18f
Cblb0 blb0 0    18f
Xdrv0 bl0  blb0 we0  din0 vdda vss0 kalsa_wdrv
Xcel0 bl0  blb0 wl   vdda 0    standin_cell

* each cell starts holding the value that the write replaces
.ic v(xcel1.q)=0 v(xcel1.qb)={vdd} v(xcel0.q)={vdd} v(xcel0.qb)=0

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.control
save v(vdda) v(wl) v(xcel1.q) v(xcel1.qb) v(xcel0.q) v(xcel0.qb) v(we1) v(we0) v(bl1) v(blb1) v(bl0) v(blb0) i(vss1) i(vss0)
tran 2p 4.5n

let vrail = v(vdda)[0]
let half  = vrail/2
let tenth = vrail/10

* fall from WE 50% to 10% of the rail
meas tran twe1  when v(we1)=half  rise=1
meas tran tbl1  when v(blb1)=tenth fall=1
meas tran twe0  when v(we0)=half  rise=1
meas tran tbl0  when v(bl0)=tenth fall=1
let fall1 = (tbl1 - twe1)*1e12
let fall0 = (tbl0 - twe0)*1e12
let fall  = fall1
if fall0 > fall1
  let fall = fall0
end

* write, word line 50% to cell crossover
meas tran twl   when v(wl)=half rise=1
meas tran tx1   when v(xcel1.q)=v(xcel1.qb) cross=1
meas tran tx0   when v(xcel0.q)=v(xcel0.qb) cross=1
let write1 = (tx1 - twl)*1e12
let write0 = (tx0 - twl)*1e12
let write = write1
if write0 > write1
  let write = write0
end

* droop of the bitline that must stay high, before the cell opens
meas tran hold1 min v(bl1)  from=2.5e-9 to=$&twl
meas tran hold0 min v(blb0) from=2.5e-9 to=$&twl
let droop = (vrail - hold1)*1e3
if (vrail - hold0)*1e3 > droop
  let droop = (vrail - hold0)*1e3
end

* standby current into VSS with WE low and the bitlines held
meas tran leak1 avg i(vss1) from=0.5n to=1.8n
meas tran leak0 avg i(vss0) from=0.5n to=1.8n
let leak = leak1*1e9
if leak0 > leak1
  let leak = leak0*1e9
end

echo "fall_dinhigh_ps = $&fall1"
echo "fall_dinlow_ps = $&fall0"
echo "fall_ps = $&fall"
echo "standin_write_ps = $&write"
echo "droop_mv = $&droop"
echo "leak_na = $&leak"
.endc

.end
