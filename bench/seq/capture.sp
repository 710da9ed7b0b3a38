KALSA sequencer capture path: sense enable out, restored data back
* ==============================================================================
* capture.sp  External part of the sequencer's read capture path
* ==============================================================================
* Two reads on the extracted column, a stored 0 from cell 0 and a stored 1
* from cell 1. The sense enable leaves the sequencer at the sense-rail swing,
* and each restored output returns through its own shifter into 5 fF of
* sequencer input and wire.
.include $ROOT/spice/kalsa_column.spice

* ------------------------------------------------------------------------------
* Isolation cells on VDDA, column and word-line loads
* ------------------------------------------------------------------------------
* As in the column benches, each phase reaches the column through the kit's
* input isolation cell on VDDA with SLP low, the word lines through an
* lpflow_inputiso0p_1 and a kit inv_2 onto the active-low WLB, and every word
* line carries the other fifteen columns. The sequencer drives them at the
* sense-rail swing.
Rpch  pch_src pch_in 100
XIpch  pch_in 0 0 0 vbuf vbuf pchb sky130_fd_sc_hd__lpflow_inputiso0p_1
Rwl0  wl0_src wl0_in 100
XIwl0  wl0_in 0 0 0 vbuf vbuf wl0_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl0  wl0_iso 0 0 vbuf vbuf wlb0 sky130_fd_sc_hd__inv_2
Rwl1  wl1_src wl1_in 100
XIwl1  wl1_in 0 0 0 vbuf vbuf wl1_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl1  wl1_iso 0 0 vbuf vbuf wlb1 sky130_fd_sc_hd__inv_2
Rwl2  wl2_src wl2_in 100
XIwl2  wl2_in 0 0 0 vbuf vbuf wl2_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl2  wl2_iso 0 0 vbuf vbuf wlb2 sky130_fd_sc_hd__inv_2
Rwl3  wl3_src wl3_in 100
XIwl3  wl3_in 0 0 0 vbuf vbuf wl3_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl3  wl3_iso 0 0 vbuf vbuf wlb3 sky130_fd_sc_hd__inv_2
Rwl4  wl4_src wl4_in 100
XIwl4  wl4_in 0 0 0 vbuf vbuf wl4_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl4  wl4_iso 0 0 vbuf vbuf wlb4 sky130_fd_sc_hd__inv_2
Rwl5  wl5_src wl5_in 100
XIwl5  wl5_in 0 0 0 vbuf vbuf wl5_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl5  wl5_iso 0 0 vbuf vbuf wlb5 sky130_fd_sc_hd__inv_2
Rwl6  wl6_src wl6_in 100
XIwl6  wl6_in 0 0 0 vbuf vbuf wl6_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl6  wl6_iso 0 0 vbuf vbuf wlb6 sky130_fd_sc_hd__inv_2
Rwl7  wl7_src wl7_in 100
XIwl7  wl7_in 0 0 0 vbuf vbuf wl7_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl7  wl7_iso 0 0 vbuf vbuf wlb7 sky130_fd_sc_hd__inv_2
Rwl8  wl8_src wl8_in 100
XIwl8  wl8_in 0 0 0 vbuf vbuf wl8_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl8  wl8_iso 0 0 vbuf vbuf wlb8 sky130_fd_sc_hd__inv_2
Rwl9  wl9_src wl9_in 100
XIwl9  wl9_in 0 0 0 vbuf vbuf wl9_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl9  wl9_iso 0 0 vbuf vbuf wlb9 sky130_fd_sc_hd__inv_2
Rwl10  wl10_src wl10_in 100
XIwl10  wl10_in 0 0 0 vbuf vbuf wl10_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl10  wl10_iso 0 0 vbuf vbuf wlb10 sky130_fd_sc_hd__inv_2
Rwl11  wl11_src wl11_in 100
XIwl11  wl11_in 0 0 0 vbuf vbuf wl11_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl11  wl11_iso 0 0 vbuf vbuf wlb11 sky130_fd_sc_hd__inv_2
Rwl12  wl12_src wl12_in 100
XIwl12  wl12_in 0 0 0 vbuf vbuf wl12_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl12  wl12_iso 0 0 vbuf vbuf wlb12 sky130_fd_sc_hd__inv_2
Rwl13  wl13_src wl13_in 100
XIwl13  wl13_in 0 0 0 vbuf vbuf wl13_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl13  wl13_iso 0 0 vbuf vbuf wlb13 sky130_fd_sc_hd__inv_2
Rwl14  wl14_src wl14_in 100
XIwl14  wl14_in 0 0 0 vbuf vbuf wl14_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl14  wl14_iso 0 0 vbuf vbuf wlb14 sky130_fd_sc_hd__inv_2
Rwl15  wl15_src wl15_in 100
XIwl15  wl15_in 0 0 0 vbuf vbuf wl15_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XNwl15  wl15_iso 0 0 vbuf vbuf wlb15 sky130_fd_sc_hd__inv_2
Rwe  we_src we_in 100
XIwe  we_in 0 0 0 vbuf vbuf we sky130_fd_sc_hd__lpflow_inputiso0p_1
Rdin  din_src din_in 100
XIdin  din_in 0 0 0 vbuf vbuf din sky130_fd_sc_hd__lpflow_inputiso0p_1
Rsae  sae_src sae_in 100
XIsae  sae_in 0 0 0 vbuf vbuf sae sky130_fd_sc_hd__lpflow_inputiso0p_1
Xcol pchb wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+    we din sae 0 dout doutb vdda vddw vdds 0 kalsa_column
XWLL0  wl0 vdda 0 kalsa_wlload
XWLL1  wl1 vdda 0 kalsa_wlload
XWLL2  wl2 vdda 0 kalsa_wlload
XWLL3  wl3 vdda 0 kalsa_wlload
XWLL4  wl4 vdda 0 kalsa_wlload
XWLL5  wl5 vdda 0 kalsa_wlload
XWLL6  wl6 vdda 0 kalsa_wlload
XWLL7  wl7 vdda 0 kalsa_wlload
XWLL8  wl8 vdda 0 kalsa_wlload
XWLL9  wl9 vdda 0 kalsa_wlload
XWLL10  wl10 vdda 0 kalsa_wlload
XWLL11  wl11 vdda 0 kalsa_wlload
XWLL12  wl12 vdda 0 kalsa_wlload
XWLL13  wl13 vdda 0 kalsa_wlload
XWLL14  wl14 vdda 0 kalsa_wlload
XWLL15  wl15 vdda 0 kalsa_wlload
CDOUT   dout  0 20f
CDOUTB  doutb 0 20f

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
Vpch  pch_src 0 PWL(0n 0  4n 0  4.05n {vdds}  8n {vdds}  8.05n 0  10n 0  10.05n {vdds}  14n {vdds}  14.05n 0)
Vwl0  wl0_src 0 PWL(0n 0  4n 0  4.05n {vdds}  6n {vdds}  6.05n 0)
Vwl1  wl1_src 0 PWL(0n 0  10n 0  10.05n {vdds}  12n {vdds}  12.05n 0)
Vwl2  wl2_src 0 0
Vwl3  wl3_src 0 0
Vwl4  wl4_src 0 0
Vwl5  wl5_src 0 0
Vwl6  wl6_src 0 0
Vwl7  wl7_src 0 0
Vwl8  wl8_src 0 0
Vwl9  wl9_src 0 0
Vwl10  wl10_src 0 0
Vwl11  wl11_src 0 0
Vwl12  wl12_src 0 0
Vwl13  wl13_src 0 0
Vwl14  wl14_src 0 0
Vwl15  wl15_src 0 0
Vwe   we_src  0 0
Vdin  din_src 0 0
Vsae  sae_src 0 PWL(0n 0  6n 0  6.08n {vdds}  8n {vdds}  8.08n 0  12n 0  12.08n {vdds}  14n {vdds}  14.08n 0)

* ------------------------------------------------------------------------------
* Return shifters into the sequencer
* ------------------------------------------------------------------------------
XRS   dout  rdout  vdda vdds 0 kalsa_rshift
XRSB  doutb rdoutb vdda vdds 0 kalsa_rshift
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
+    v(pch_in) v(pchb) v(wl0_in) v(wlb0)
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

* ---- precharge release and word line 0 through their isolation cells
meas tran pchin  when v(pch_in)=half_s rise=1
meas tran pchpin when v(pchb)=half_a   rise=1
meas tran wlon   when v(wl0_in)=half_s rise=1
meas tran wlbon  when v(wlb0)=half_a   fall=1
meas tran wloff  when v(wl0_in)=half_s fall=1
meas tran wlboff when v(wlb0)=half_a   rise=1

let iso_ns    = 1e9*max(pin0 - in0, pin1 - in1)
let pch_ns    = 1e9*(pchpin - pchin)
let wl_open_ns  = 1e9*(wlbon - wlon)
let wl_close_ns = 1e9*(wlboff - wloff)
let sense_ns  = 1e9*max(out0 - pin0, out1 - pin1)
let shift_ns  = 1e9*max(back0 - out0, back1 - out1)
let return_ns = 1e9*max(back0 - in0, back1 - in1)
echo "iso_ns = $&iso_ns"
echo "pch_ns = $&pch_ns"
echo "wl_open_ns = $&wl_open_ns"
echo "wl_close_ns = $&wl_close_ns"
echo "sense_ns = $&sense_ns"
echo "shift_ns = $&shift_ns"
let slew_ns   = 1e9*max(lo0 - hi0, lo1 - hi1)
echo "return_ns = $&return_ns"
echo "slew_ns = $&slew_ns"
.endc
.end
