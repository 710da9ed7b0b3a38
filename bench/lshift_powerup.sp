lshift_powerup: shifter settles to its input whichever rail comes up first
* ==============================================================================
* lshift_powerup.sp  Level shifter state after either power-up order
* ==============================================================================
* first = 1 ramps VDDA first and first = -1 ramps VDDS first. level sets the
* input, which follows VDDA because it comes from a buffer on that rail.

.param first = 1
.param level = 0
.param ramp = 50e-9
.param early = 10e-9
.param late = 110e-9
.param start_a = {first > 0 ? early : late}
.param start_s = {first > 0 ? late : early}

* ---- supply ramps --------------------------------------------------------------
Vvdda  vdda 0 pwl(0 0 {start_a} 0 {start_a + ramp} {vdd})
Vvdds  vdds 0 pwl(0 0 {start_s} 0 {start_s + ramp} {vdds})

* ---- input from a kit buffer on VDDA ---------------------------------------
Vsrc   src  0 pwl(0 0 {start_a} 0 {start_a + ramp} {level*vdd})
Xbuf   src  0 0 vdda vdda sae sky130_fd_sc_hd__buf_2

* ---- shifter into the latch ------------------------------------------------
Xshift sae saeh vdda vdds 0 kalsa_lshift
Xlatch bl blb saeh out outb vdds 0 kalsa_latch
Rbl    vdda bl  10k
Rblb   vdda blb 10k
Cbl    bl  0 18f
Cblb   blb 0 18f
Xrbuf  outb 0 doutb vdda 0 kalsa_rbuf
Xrbufb out  0 dout  vdda 0 kalsa_rbuf
Cdout  dout  0 20f
Cdoutb doutb 0 20f

.control
* Vectors made before the first tran live in the const plot.
save v(saeh) v(vdds)
compose orders values 1 (-1) 1 (-1)
compose levels values 0 0 1 1
let index = 0
let errors = 0
let order_now = 0
let level_now = 0

repeat 4
  let const.order_now = orders[index]
  let const.level_now = levels[index]
  alterparam first = $&order_now
  alterparam level = $&level_now
  reset
  tran 0.2n 250n
  let last = length(v(saeh)) - 1
  let settled = v(saeh)[last]/v(vdds)[last]
  if level_now gt 0
    if settled lt 0.9
      let const.errors = errors + 1
      echo "order $&order_now, input high: SAEH settled at $&settled of VDDS"
    end
  else
    if settled gt 0.1
      let const.errors = errors + 1
      echo "order $&order_now, input low: SAEH settled at $&settled of VDDS"
    end
  end
  let const.index = index + 1
end

echo "errors = $&errors"
.endc

.end
