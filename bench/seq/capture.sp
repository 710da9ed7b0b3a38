KALSA sequencer capture path: sense enable out, restored data back
* ==============================================================================
* capture.sp  External part of the sequencer's read capture path
* ==============================================================================
* Two reads on the extracted column, a stored 0 from cell 0 and a stored 1
* from cell 1. The sense enable leaves the sequencer at the sense-rail swing,
* and each restored output returns through its own shifter into 5 fF of
* sequencer input and wire.
.include $ROOT/spice/kalsa_column.spice
.include $ROOT/bench/column/column_harness.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VDDW  vddw 0 {vdd}
VDDS  vdds 0 {vdds}
VBUF  vbuf 0 {vdd}

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
Vpch  pch_src 0 PWL(0n 0  4n 0  4.05n {vdd}  8n {vdd}  8.05n 0  10n 0  10.05n {vdd}  14n {vdd}  14.05n 0)
Vwl0  wl0_src 0 PWL(0n {vdd}  4n {vdd}  4.05n 0  6n 0  6.05n {vdd})
Vwl1  wl1_src 0 PWL(0n {vdd}  10n {vdd}  10.05n 0  12n 0  12.05n {vdd})
Vwl2  wl2_src 0 {vdd}
Vwl3  wl3_src 0 {vdd}
Vwl4  wl4_src 0 {vdd}
Vwl5  wl5_src 0 {vdd}
Vwl6  wl6_src 0 {vdd}
Vwl7  wl7_src 0 {vdd}
Vwl8  wl8_src 0 {vdd}
Vwl9  wl9_src 0 {vdd}
Vwl10  wl10_src 0 {vdd}
Vwl11  wl11_src 0 {vdd}
Vwl12  wl12_src 0 {vdd}
Vwl13  wl13_src 0 {vdd}
Vwl14  wl14_src 0 {vdd}
Vwl15  wl15_src 0 {vdd}
Vwe   we_src  0 0
Vdin  din_src 0 0
Vsae  sae_src 0 PWL(0n 0  6n 0  6.08n {vdds}  8n {vdds}  8.08n 0  12n 0  12.08n {vdds}  14n {vdds}  14.08n 0)

* ------------------------------------------------------------------------------
* Return shifters into the sequencer
* ------------------------------------------------------------------------------
XRS   dout  rdout  vdda vdds 0 kalsa_lshift
XRSB  doutb rdoutb vdda vdds 0 kalsa_lshift
CRS   rdout  0 5f
CRSB  rdoutb 0 5f

* ------------------------------------------------------------------------------
* Stored data at start
* ------------------------------------------------------------------------------
.ic v(xcol.xc0.qb)={vdd} v(xcol.xc0.q)=0
.ic v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0
.ic v(xcol.xc2.qb)={vdd} v(xcol.xc2.q)=0
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.ic v(xcol.xc4.qb)={vdd} v(xcol.xc4.q)=0
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
.ic v(xcol.xc6.qb)={vdd} v(xcol.xc6.q)=0
.ic v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0
.ic v(xcol.xc8.qb)={vdd} v(xcol.xc8.q)=0
.ic v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.ic v(xcol.xc10.qb)={vdd} v(xcol.xc10.q)=0
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.ic v(xcol.xc12.qb)={vdd} v(xcol.xc12.q)=0
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.qb)={vdd} v(xcol.xc14.q)=0
.ic v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.tran 10p 16n
.control
save v(vdda) v(vdds) v(sae_in) v(sae) v(dout) v(doutb) v(rdout) v(rdoutb)
run
let half_a = v(vdda)[0]/2
let half_s = v(vdds)[0]/2

* ---- read of the stored 0
meas tran in0    when v(sae_in)=half_s rise=1
meas tran pin0   when v(sae)=half_a    rise=1
meas tran out0   when v(dout)=half_a   fall=1
meas tran back0  when v(rdout)=half_s  fall=1

* ---- read of the stored 1
meas tran in1    when v(sae_in)=half_s rise=2
meas tran pin1   when v(sae)=half_a    rise=2
meas tran out1   when v(doutb)=half_a  fall=1
meas tran back1  when v(rdoutb)=half_s fall=1

* ---- falling slew at the sequencer inputs, 80% to 20% as in the kit Liberty
meas tran hi0 when v(rdout)=0.8*v(vdds)[0]  fall=1
meas tran lo0 when v(rdout)=0.2*v(vdds)[0]  fall=1
meas tran hi1 when v(rdoutb)=0.8*v(vdds)[0] fall=1
meas tran lo1 when v(rdoutb)=0.2*v(vdds)[0] fall=1

let buf_ns    = 1e9*max(pin0 - in0, pin1 - in1)
let sense_ns  = 1e9*max(out0 - pin0, out1 - pin1)
let shift_ns  = 1e9*max(back0 - out0, back1 - out1)
let return_ns = 1e9*max(back0 - in0, back1 - in1)
echo "buf_ns = $&buf_ns"
echo "sense_ns = $&sense_ns"
echo "shift_ns = $&shift_ns"
let slew_ns   = 1e9*max(lo0 - hi0, lo1 - hi1)
echo "return_ns = $&return_ns"
echo "slew_ns = $&slew_ns"
.endc
.end
