KALSA bitline restore as the write driver lets go

* ==============================================================================
* precharge.sp  Bitline restore from a write into precharge
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply  vdda  0  {vdd}

* ------------------------------------------------------------------------------
* Phases through kit buffers
* ------------------------------------------------------------------------------
* A write of 0 holds BL low for the first 2 ns. PCHB and WE then fall on the
* same clock edge, which opens the precharge phase P.
vphase   phase  0  pwl(0 {vdd} 2n {vdd} 2.05n 0)
vwrite   write  0  pwl(0 {vdd} 2n {vdd} 2.05n 0)
rphase   phase  phasein  100
rwrite   write  writein  100
xbufpch  phasein  0  0  vdda  vdda  pchb  sky130_fd_sc_hd__buf_2
xbufwe   writein  0  0  vdda  vdda  we    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------------------
* Wire, the other drains and the latch gate are lumped at 20 fF a side. The
* write driver and the cells add their own junctions, every word line low.
xpre   bl  blb  pchb  vdda  kalsa_precharge
xwdrv  bl  blb  we  0  vdda  0  kalsa_wdrv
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

.ic v(bl)=0 v(blb)={vdd}

* ------------------------------------------------------------------------------
* Restore from the precharge edge
* ------------------------------------------------------------------------------
.control
save v(bl) v(blb) v(pchb) v(vdda)
tran 1p 5n

let top  = v(vdda)[0]
let half = top/2
let low  = top/10
let near = top - 0.01
meas tran edge      when v(pchb)=half fall=1
meas tran bl_free   when v(bl)=low    rise=1 td=edge
meas tran bl_done   when v(bl)=near   rise=1 td=edge
meas tran blb_done  when v(blb)=near  rise=1 td=edge

let done = bl_done
if blb_done > bl_done
  let done = blb_done
end
let release_ps = (bl_free - edge)*1e12
let restore_ps = (done - edge)*1e12
print release_ps restore_ps
.endc

.end
