offset: sense latch input offset by bisection on the bitline split
* ==============================================================================
* offset.sp  Sense latch input offset, bisection trim search
* ==============================================================================
* offset_mv is the source that, placed in series with the BL gate, would
* explain the trip point, so a latch that needs BL above BLB to trip reads
* negative. The higher bitline sits at VDDA and the lower one dv below it.

.param dv = 0

* ---- supplies ----------------------------------------------------------------
Vvdda  vdda 0 {vdd}
Vvdds  vdds 0 {vdds}

* ---- sense enable from a kit buffer on VDDA --------------------------------
Vsrc   src  0 pulse(0 {vdd} 0.4n 50p 50p 1n 4n)
Xbuf   src  0 0 vdda vdda sae sky130_fd_sc_hd__buf_2
Xshift sae saeh vdda vdds 0 kalsa_lshift

* ---- latch -------------------------------------------------------------------
Xlatch bl blb saeh out outb vdds 0 kalsa_latch

* ---- bitlines ------------------------------------------------------------------
* 10 kohm keeps the RC well above the decision time, so kickback lands on the
* bitline capacitance as it would on a floating bitline.
Vbl    bl_src  0 {vdd + min(dv, 0)}
Vblb   blb_src 0 {vdd - max(dv, 0)}
Rbl    bl_src  bl  10k
Rblb   blb_src blb 10k
Cbl    bl  0 18f
Cblb   blb 0 18f

* ---- restore buffer loads ---------------------------------------------------
Xrbuf  outb 0 doutb vdda 0 kalsa_rbuf
Xrbufb out  0 dout  vdda 0 kalsa_rbuf
Cdout  dout  0 20f
Cdoutb doutb 0 20f

.control
* Vectors made before the first tran stay in the const plot, which every
* later plot reads, so the search state is kept there.
save v(out) v(outb)
let low = -0.2
let high = 0.2
let low_end_ok = 0
let high_end_ok = 0
let middle = 0

* ---- ends of the search ----------------------------------------------------
alterparam dv = -0.2
reset
tran 5p 1.4n
let last = length(v(out)) - 1
let const.low_end_ok = v(out)[last] lt v(outb)[last]

alterparam dv = 0.2
reset
tran 5p 1.4n
let last = length(v(out)) - 1
let const.high_end_ok = v(outb)[last] lt v(out)[last]

* ---- bisection ---------------------------------------------------------------
if low_end_ok and high_end_ok
  repeat 12
    let const.middle = (low + high)/2
    alterparam dv = $&middle
    reset
    tran 5p 1.4n
    let last = length(v(out)) - 1
    if v(out)[last] lt v(outb)[last]
      let const.low = middle
    else
      let const.high = middle
    end
  end
  let offset_mv = -1000*(low + high)/2
  echo "offset_mv = $&offset_mv"
else
  echo "search ends undecided: OUT low at -0.2 V $&low_end_ok, OUTB low at +0.2 V $&high_end_ok"
  meas tran search_ends_undecided when v(out) = -1
end
.endc

.end
