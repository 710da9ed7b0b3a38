latch: sense latch decision and delay at a small and a full split
* ==============================================================================
* latch.sp  Sense latch delay and decision, both polarities
* ==============================================================================
* The higher bitline sits at VDDA and the lower one drop below it, clipped at
* ground. side = 1 puts BL higher, so OUTB must fall, and side = -1 the reverse.

.param drop = 0.1
.param side = 1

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
Vbl    bl_src  0 {side > 0 ? vdd : max(vdd - drop, 0)}
Vblb   blb_src 0 {side > 0 ? max(vdd - drop, 0) : vdd}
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
* Vectors made before the first tran live in the const plot and survive
* every later run.
save v(out) v(outb) v(saeh) v(vdds)
compose drops values 0.1 0.1 10 10
compose polarities values 1 (-1) 1 (-1)
let index = 0
let errors = 0
let delays = vector(4)
let drop_now = 0
let side_now = 0

repeat 4
  let const.drop_now = drops[index]
  let const.side_now = polarities[index]
  alterparam drop = $&drop_now
  alterparam side = $&side_now
  reset
  tran 2p 1.4n
  let last = length(v(out)) - 1
  let half = v(vdds)[0]/2
  meas tran t_enable when v(saeh)=$&half rise=1

  * ---- decision first, then the delay of the output that fell ------------
  if side_now gt 0
    if v(outb)[last] lt half and v(out)[last] gt half
      meas tran t_output when v(outb)=$&half fall=1
      let const.delays[index] = (t_output - t_enable)*1e12
    else
      let const.errors = errors + 1
    end
  else
    if v(out)[last] lt half and v(outb)[last] gt half
      meas tran t_output when v(out)=$&half fall=1
      let const.delays[index] = (t_output - t_enable)*1e12
    else
      let const.errors = errors + 1
    end
  end
  let const.index = index + 1
end

* ---- figures -----------------------------------------------------------------
echo "errors = $&errors"
if errors eq 0
  let delay_100mv_ps = max(delays[0], delays[1])
  let delay_full_ps = max(delays[2], delays[3])
  let delay_ps = max(delay_100mv_ps, delay_full_ps)
  echo "delay_100mv_ps = $&delay_100mv_ps"
  echo "delay_full_ps = $&delay_full_ps"
  echo "delay_ps = $&delay_ps"
end
.endc

.end
