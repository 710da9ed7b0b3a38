rbuf_sleep: restore buffer pair held in sleep, output level and array-rail leakage
* ==============================================================================
* rbuf_sleep.sp  Restore buffer pair in sleep, leakage and held output
* ==============================================================================
* Run at the retention rail with --at vdd=0.6. The latch outputs are swept
* over 0 V (VDDS off), half the rail and the full rail, to show that no input
* level opens a path through the held buffers.

.param level = 0

* ---- supplies ----------------------------------------------------------------
Vvdda  vdda 0 {vdd}
Vslp   slp  0 {vdd}

* ---- latch outputs -----------------------------------------------------------
Vout   out  0 {level*vdd}
Voutb  outb 0 {level*vdd}

* ---- buffer pair and loads ---------------------------------------------------
Xrbuf  outb slp doutb vdda 0 kalsa_rbuf
Xrbufb out  slp dout  vdda 0 kalsa_rbuf
Cdout  dout  0 20f
Cdoutb doutb 0 20f

.control
* Vectors made before the first tran live in the const plot and survive
* every later run.
save v(dout) v(doutb) v(vdda) i(vvdda)
compose levels values 0 0.5 1
let index = 0
let level_now = 0
let leaks = vector(3)
let held = vector(3)

repeat 3
  let const.level_now = levels[index]
  alterparam level = $&level_now
  reset
  tran 1n 200n
  meas tran current avg i(vvdda) from=100n to=200n
  meas tran dout_low min v(dout) from=100n to=200n
  meas tran doutb_low min v(doutb) from=100n to=200n
  let const.leaks[index] = -current*1e12
  let const.held[index] = 100*min(dout_low, doutb_low)/v(vdda)[0]
  let const.index = index + 1
end

* ---- figures -----------------------------------------------------------------
* leak_pa is both buffers with the latch outputs at 0 V, as with VDDS off.
let leak_pa = leaks[0]
let leak_worst_pa = vecmax(leaks)
let held_pct = vecmin(held)
echo "leak_pa = $&leak_pa"
echo "leak_worst_pa = $&leak_worst_pa"
echo "held_pct = $&held_pct"
.endc

.end
