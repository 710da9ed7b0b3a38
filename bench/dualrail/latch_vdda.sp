dualrail latch_vdda: sense latch on VDDA, offset and delay at an input common mode
* ==============================================================================
* latch_vdda.sp  Latch on the array rail against input common mode
* ==============================================================================
* The bitlines sit split by dv about the common mode cm, BL higher for dv > 0.
* offset_mv is the source in series with the BL gate that explains the trip
* point, as in the offset bench. The delay runs split the pair by 100 mV about
* cm and time SAE 50% to the restored output at 50% of VDDA. With the latch on
* the array rail no level shifter is needed, so the kit buffer drives the tail.

.param cm = 1.4
.param dv = 0

* ---- supply ------------------------------------------------------------------
Vvdda  vdda 0 {vdd}

* ---- sense enable from a kit buffer on VDDA ----------------------------------
Vsrc   src  0 pulse(0 {vdd} 0.4n 50p 50p 2n 6n)
Xbuf   src  0 0 vdda vdda sae sky130_fd_sc_hd__buf_2

* ---- latch -------------------------------------------------------------------
Xlatch bl blb sae out outb vdda 0 kalsa_latch

* ---- bitlines ----------------------------------------------------------------
* 10 kohm keeps the RC well above the decision time, so kickback lands on the
* bitline capacitance as it would on a floating bitline.
Vbl    bl_src  0 {cm + dv/2}
Vblb   blb_src 0 {cm - dv/2}
Rbl    bl_src  bl  10k
Rblb   blb_src blb 10k
Cbl    bl  0 18f
Cblb   blb 0 18f

* ---- restore buffers ---------------------------------------------------------
Xrbuf  outb 0 doutb vdda 0 kalsa_rbuf
Xrbufb out  0 dout  vdda 0 kalsa_rbuf
Cdout  dout  0 20f
Cdoutb doutb 0 20f

.control
* Vectors made before the first tran live in the const plot and survive
* every later run.
save v(out) v(outb) v(sae) v(dout) v(doutb) v(vdda)
let low = -0.2
let high = 0.2
let middle = 0
let polarity = 0
let ends_decided = 0
let low_end_ok = 0
let high_end_ok = 0
let rail_half = 0
let decided_100mv = 1
let delays = vector(2)
let latch_delays = vector(2)
compose splits values 0.1 (-0.1)

* ---- ends of the search ------------------------------------------------------
* A decision counts only when the outputs have parted by half the rail before
* SAE falls, within 2 ns (one clock cycle).
alterparam dv = -0.2
reset
tran 5p 2.4n
let last = length(v(out)) - 1
let const.rail_half = v(out)[0]/2
let const.low_end_ok = v(out)[last] lt rail_half and v(outb)[last] gt rail_half

alterparam dv = 0.2
reset
tran 5p 2.4n
let last = length(v(out)) - 1
let const.high_end_ok = v(outb)[last] lt rail_half and v(out)[last] gt rail_half
let const.ends_decided = low_end_ok and high_end_ok
echo "ends_decided = $&ends_decided"

* ---- bisection -----------------------------------------------------------------
if ends_decided
  repeat 10
    let const.middle = (low + high)/2
    alterparam dv = $&middle
    reset
    tran 5p 2.4n
    let last = length(v(out)) - 1
    if v(out)[last] lt v(outb)[last]
      let const.low = middle
    else
      let const.high = middle
    end
  end
  let offset_mv = -1000*(low + high)/2
  echo "offset_mv = $&offset_mv"
end

* ---- delay at a 100 mV split, both polarities ----------------------------------
repeat 2
  let const.middle = splits[polarity]
  alterparam dv = $&middle
  reset
  tran 2p 2.4n
  let last = length(v(out)) - 1
  let half_a = v(vdda)[0]/2
  let half_s = half_a
  if middle gt 0
    let falling = v(outb)[last]
    let holding = v(out)[last]
  else
    let falling = v(out)[last]
    let holding = v(outb)[last]
  end
  if falling lt half_s and holding gt half_s
    meas tran t_sae when v(sae)=$&half_a rise=1
    let t_saeh = t_sae
    if middle gt 0
      meas tran t_latch when v(outb)=$&half_s fall=1
      meas tran t_restored when v(doutb)=$&half_a fall=1
    else
      meas tran t_latch when v(out)=$&half_s fall=1
      meas tran t_restored when v(dout)=$&half_a fall=1
    end
    let const.delays[polarity] = (t_restored - t_sae)*1e12
    let const.latch_delays[polarity] = (t_latch - t_saeh)*1e12
  else
    let const.decided_100mv = 0
  end
  let const.polarity = polarity + 1
end

* ---- figures -----------------------------------------------------------------
echo "decided_100mv = $&decided_100mv"
if decided_100mv
  let delay_ps = vecmax(delays)
  let latch_ps = vecmax(latch_delays)
  echo "delay_ps = $&delay_ps"
  echo "latch_ps = $&latch_ps"
end
.endc

.end
