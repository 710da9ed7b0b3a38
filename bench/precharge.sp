kalsa bitline restore after a write

* ------------------------------------------------------------------------------
* Supply and precharge phase through a kit buffer
* ------------------------------------------------------------------------------
vsupply  vdda   0  {vdd}
vphase   phase  0  pulse({vdd} 0 1n 50p 50p 4n 20n)
rphase   phase  a  100
xbuf     a  0  0  vdda  vdda  pchb  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------------------
* Wire, write-driver drains and latch gate lumped at 18 fF a side. The cells
* add their own drains with every word line low.
xpre  bl  blb  pchb  vdda  kalsa_precharge
cbl   bl   0  18f
cblb  blb  0  18f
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

* Just after a write of 0: BL low, BLB high.
.ic v(bl)=0 v(blb)={vdd}

.control
save v(bl) v(blb) v(pchb) v(vdda)
tran 1p 6n

let top   = v(vdda)[0]
let half  = top/2
let near  = top - 0.01
meas tran start      when v(pchb)=half fall=1
meas tran bl_done    when v(bl)=near   rise=1
meas tran blb_done   when v(blb)=near  rise=1 td=start

let done = bl_done
if blb_done > bl_done
  let done = blb_done
end
let restore_ps = (done - start)*1e12
print restore_ps
.endc

.end
