kalsa bitcell leakage from the array rail while holding data

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The cell's rail pin and the bitlines each draw through a 0 V source, so the
* current through the pull-ups and through the pass gates is read apart.
vsupply  vdda  0      {vdd}
vrail    vdda  vcell  0
vbit     vdda  vbl    0
xcell    vbl   vbl    0  vcell  0  kalsa_bitcell

* gmin and abstol are lowered because the defaults (1 pS across each junction,
* 1 pA tolerance) added about 3% to the result at ff, 0.5 V.
.option gmin=1e-15 abstol=1e-15

.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* ------------------------------------------------------------------------------
* Settled current with q low
* ------------------------------------------------------------------------------
.control
save v(vdda) v(xcell.q) v(xcell.qb) i(vrail) i(vbit)
tran 0.1n 60n

meas tran rail_a  avg i(vrail)    from=40n to=60n
meas tran bit_a   avg i(vbit)     from=40n to=60n
meas tran q_v     avg v(xcell.q)  from=40n to=60n
meas tran qb_v    avg v(xcell.qb) from=40n to=60n
meas tran top     avg v(vdda)     from=40n to=60n

let cell_rail_pa     = rail_a*1e12
let cell_bitline_pa  = bit_a*1e12
let cell_total_pa    = (rail_a + bit_a)*1e12
let column_cells_na  = 16*(rail_a + bit_a)*1e9
let cell_holds       = (q_v lt 0.1*top) and (qb_v gt 0.9*top)
print cell_rail_pa cell_bitline_pa cell_total_pa column_cells_na cell_holds
.endc

.end
