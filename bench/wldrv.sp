kalsa word-line driver edges and standby leakage

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The driver has its own rail through a 0 V source to read its leakage.
vsupply  vdda  0     {vdd}
vdriver  vdda  vddw  0

* ------------------------------------------------------------------------------
* Word-line phase through a kit buffer
* ------------------------------------------------------------------------------
vphase  phase  0  pulse({vdd} 0 1n 50p 50p 2n 20n)
rphase  phase  a  100
xbuf    a  0  0  vdda  vdda  wlb  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Driver and word-line load
* ------------------------------------------------------------------------------
* One cell of this column on precharged bitlines, the pass gates of fifteen
* other columns and about 40 um of met1.
xdrv   wlb   wl    vddw  0     kalsa_wldrv
xcell  vdda  vdda  wl    vdda  0  kalsa_bitcell
xload  wl    vdda  0     kalsa_wlload
cwire  wl    0     8f

.ic v(xcell.q)=0 v(xcell.qb)={vdd}

* ------------------------------------------------------------------------------
* Edges, then leakage with the word line idle low
* ------------------------------------------------------------------------------
.control
save v(wl) v(vdda) i(vdriver)
tran 1p 12n

let top  = v(vdda)[0]
let low  = 0.1*top
let high = 0.9*top
meas tran rise10 when v(wl)=low  rise=1
meas tran rise90 when v(wl)=high rise=1
meas tran fall90 when v(wl)=high fall=1
meas tran fall10 when v(wl)=low  fall=1
meas tran idle   avg  i(vdriver) from=8n to=12n

let rise_ps = (rise90 - rise10)*1e12
let fall_ps = (fall10 - fall90)*1e12
let leak_na = idle*1e9
print rise_ps fall_ps leak_na
.endc

.end
