KALSA bitline restore as the write driver lets go

* ==============================================================================
* precharge.sp  Bitline restore from a write into precharge
* ==============================================================================

* ------------------------------------------------------------------------------
* Bitline pair
* ------------------------------------------------------------------------------
* Wire, the other drains and the latch gate are lumped at 20 fF a side. The
* write driver and the cells add their own junctions, every word line low.
.subckt bitline_pair bl blb pchb we din vdda
xpre   bl  blb  pchb  vdda  kalsa_precharge
xwdrv  bl  blb  we  din  vdda  0  kalsa_wdrv
cbl    bl   0  20f
cblb   blb  0  20f
xcell0  bl  blb  0  vdda  0  kalsa_bitcell
xcell1  bl  blb  0  vdda  0  kalsa_bitcell
xcell2  bl  blb  0  vdda  0  kalsa_bitcell
xcell3  bl  blb  0  vdda  0  kalsa_bitcell
xcell4  bl  blb  0  vdda  0  kalsa_bitcell
xcell5  bl  blb  0  vdda  0  kalsa_bitcell
xcell6  bl  blb  0  vdda  0  kalsa_bitcell
xcell7  bl  blb  0  vdda  0  kalsa_bitcell
xcell8  bl  blb  0  vdda  0  kalsa_bitcell
xcell9  bl  blb  0  vdda  0  kalsa_bitcell
xcell10 bl  blb  0  vdda  0  kalsa_bitcell
xcell11 bl  blb  0  vdda  0  kalsa_bitcell
xcell12 bl  blb  0  vdda  0  kalsa_bitcell
xcell13 bl  blb  0  vdda  0  kalsa_bitcell
xcell14 bl  blb  0  vdda  0  kalsa_bitcell
xcell15 bl  blb  0  vdda  0  kalsa_bitcell
.ends bitline_pair

* ------------------------------------------------------------------------------
* Supply and phases
* ------------------------------------------------------------------------------
* A write of 0 holds BL low for the first 2 ns. PCHB and WE then fall on the
* same clock edge, which opens the precharge phase P.
vsupply  vdda   0  {vdd}
vphase   phase  0  pwl(0 {vdd} 2n {vdd} 2.05n 0)
vwrite   write  0  pwl(0 {vdd} 2n {vdd} 2.05n 0)
vdata    data   0  pwl(0 0 2n 0 2.05n {vdd})

* ------------------------------------------------------------------------------
* Data held low
* ------------------------------------------------------------------------------
rphase0  phase  phase0  100
rwrite0  write  write0  100
xbpch0   phase0  0  0  vdda  vdda  pchb0  sky130_fd_sc_hd__buf_2
xbwe0    write0  0  0  vdda  vdda  we0    sky130_fd_sc_hd__buf_2
xhold    bl0  blb0  pchb0  we0  0  vdda  bitline_pair

* ------------------------------------------------------------------------------
* Data rising on the precharge edge
* ------------------------------------------------------------------------------
* The next write's data can be launched on the edge that ends this write.
* DIN then reaches the BLB stack before the stack gates fall.
rphase1  phase  phase1  100
rwrite1  write  write1  100
rdata1   data   data1   100
xbpch1   phase1  0  0  vdda  vdda  pchb1  sky130_fd_sc_hd__buf_2
xbwe1    write1  0  0  vdda  vdda  we1    sky130_fd_sc_hd__buf_2
xbdin1   data1   0  0  vdda  vdda  din1   sky130_fd_sc_hd__buf_2
xnew     bl1  blb1  pchb1  we1  din1  vdda  bitline_pair

.ic v(bl0)=0 v(blb0)={vdd} v(bl1)=0 v(blb1)={vdd}

* ------------------------------------------------------------------------------
* Restore from the precharge edge
* ------------------------------------------------------------------------------
.control
save v(bl0) v(blb0) v(pchb0) v(bl1) v(blb1) v(pchb1) v(vdda)
tran 1p 5n

let top  = v(vdda)[0]
let half = top/2
let low  = top/10
let near = top - 0.01

* data held low
meas tran edge0     when v(pchb0)=half fall=1
meas tran bl0_free  when v(bl0)=low    rise=1 td=edge0
meas tran bl0_done  when v(bl0)=near   rise=1 td=edge0
meas tran blb0_done when v(blb0)=near  rise=1 td=edge0
let done0 = bl0_done
if blb0_done > bl0_done
  let done0 = blb0_done
end

* data rising on the edge
meas tran edge1     when v(pchb1)=half fall=1
meas tran bl1_done  when v(bl1)=near   rise=1 td=edge1
meas tran blb1_done when v(blb1)=near  rise=1 td=edge1
meas tran blb1_min  min  v(blb1) from=2n to=5n
let done1 = bl1_done
if blb1_done > bl1_done
  let done1 = blb1_done
end

let release_ps         = (bl0_free - edge0)*1e12
let restore_ps         = (done0 - edge0)*1e12
let restore_newdata_ps = (done1 - edge1)*1e12
let newdata_dip_mv     = (top - blb1_min)*1e3
print release_ps restore_ps restore_newdata_ps newdata_dip_mv
.endc

.end
