KALSA restore buffer: falling delay and input capacitance

* ==============================================================================
* rbuf.sp  Restore buffer falling delay and input capacitance
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdda  vdda  0     {vdd}
Vdds  vdds  0     {vdds}

* ------------------------------------------------------------------------------
* Latch output stand-in
* ------------------------------------------------------------------------------
* VDDS swing with 100 ps edges, idling high as the latch does in reset. The
* source current gives the charge that the buffer input takes.
Vin   ins   0     pwl(0 {vdds} 1.0n {vdds} 1.1n 0 3.0n 0 3.1n {vdds})
Rin   ins   in    1k

* ------------------------------------------------------------------------------
* Buffer and load
* ------------------------------------------------------------------------------
* SLP low, awake
Xbuf  in    0     out   vdda 0 kalsa_rbuf
Cout  out   0     20f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.control
save v(vdda) v(vdds) v(in) v(out) i(vin) i(vdda)
tran 1p 5n

let hin  = v(vdds)[0]/2
let hout = v(vdda)[0]/2

* IN falling to OUT falling, and the restore edge
meas tran tinf  when v(in)=hin   fall=1
meas tran toutf when v(out)=hout fall=1
meas tran tinr  when v(in)=hin   rise=1
meas tran toutr when v(out)=hout rise=1
let fall = (toutf - tinf)*1e12
let rise = (toutr - tinr)*1e12

* input charge over each full-swing edge
meas tran qf integ i(vin) from=0.95n to=2.5n
meas tran qr integ i(vin) from=2.95n to=4.5n
let cinf = abs(qf)/v(vdds)[0]*1e15
let cinr = abs(qr)/v(vdds)[0]*1e15
let cin  = cinf
if cinr > cinf
  let cin = cinr
end

* idle supply current, IN high
meas tran idle avg i(vdda) from=0.2n to=0.9n
let leak = -idle*1e9

echo "fall_ps = $&fall"
echo "rise_ps = $&rise"
echo "cin_ff = $&cin"
echo "leak_na = $&leak"
.endc

.end
