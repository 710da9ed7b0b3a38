retention_blocks: return shifters and word-line drivers held in sleep
* ==============================================================================
* retention_blocks.sp  Sleep current of the return shifters and drivers
* ==============================================================================
* Run at the retention rail with --at vdd=0.55. VDDS is off, so each return
* shifter holds its input high on VDDA with its sense-rail side at 0 V. Each
* word-line driver holds WLB at its own rail with the word line low. One
* driver is simulated and its current counted sixteen times.

* ---- supplies ----------------------------------------------------------------
Vret   vret 0 {vdd}
Vddw   vddw 0 {vdd}
Vhigh  high 0 {vdd}

* ---- return shifters, DOUT and DOUTB held high -------------------------------
Xdout  high rdout  vret 0 0 kalsa_rshift
Xdoutb high rdoutb vret 0 0 kalsa_rshift

* ---- word-line driver, WLB held high -------------------------------------------
Xdrv   high wl vddw 0 kalsa_wldrv
Cwl    wl 0 50f

.control
save i(vret) i(vddw) v(wl)
tran 1n 400n
meas tran ret avg i(vret) from=300n to=400n
meas tran drv avg i(vddw) from=300n to=400n
meas tran wl_high max v(wl) from=300n to=400n
let vret_na = -ret*1e9
let vddw_na = -16*drv*1e9
let wl_mv = 1000*wl_high
echo "vret_na = $&vret_na"
echo "vddw_na = $&vddw_na"
echo "wl_mv = $&wl_mv"
.endc

.end
