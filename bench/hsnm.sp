kalsa hold static noise margin, butterfly of one cell

* ------------------------------------------------------------------------------
* Cell in hold
* ------------------------------------------------------------------------------
* Word line low and both bitlines at the rail, as in sleep with the precharge
* idle.
vsupply  vdda  0    {vdd}
rbl      vdda  bl   10
rblb     vdda  blb  10
rwl      0     wl   10
xcell    bl    blb  wl  vdda  0  kalsa_bitcell

* ------------------------------------------------------------------------------
* Forcing of the storage nodes
* ------------------------------------------------------------------------------
* The resistors reach q and qb by their flattened names. Only one of them is
* 1 ohm at a time, the other 1e12 ohm.
vforceq   forceq   0  0
vforceqb  forceqb  0  0
rforceq   forceq   xcell.q   1
rforceqb  forceqb  xcell.qb  1e12

* ------------------------------------------------------------------------------
* Both half-cell curves, largest squares in kalsa.rsnm
* ------------------------------------------------------------------------------
* The step is 1 mV because the retention rail can be a few hundred millivolts.
.control
set wr_singlescale
set wr_vecnames
op
let vtop = v(vdda)
set top = "$&vtop"

dc vforceq 0 $top 1m
wrdata hsnm_forced_q.dat v(xcell.q) v(xcell.qb)

alter rforceq  1e12
alter rforceqb 1
dc vforceqb 0 $top 1m
wrdata hsnm_forced_qb.dat v(xcell.q) v(xcell.qb)
.endc

.end
