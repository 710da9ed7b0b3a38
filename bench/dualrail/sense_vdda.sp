dualrail sense_vdda: sense path energy and delay with the latch on VDDA
* ==============================================================================
* sense_vdda.sp  Single-rail sense path energy over a sense cycle
* ==============================================================================
* The sense bench with the latch on the array rail and the bitlines precharged
* to level times VDDA, for the three-quarter-rail scheme. With one rail no level
* shifter is needed, so the kit buffer drives the latch enable, and the latch
* draws from VDDA through its own ammeter. Cycles, checks and energy windows are
* those of the sense bench, except that a wrong 10 mV decision is counted in
* small_split_errors and leaves the energy figures standing.

.param side = 1
.param drop = 0.1
.param period = 6n
.param level = 0.75

* ---- supply ------------------------------------------------------------------
Vvdda  vdda 0 {vdd}

* ---- block ammeters, counted in the rail source too --------------------------
Venable  vdda vdda_enable 0
Vlatch   vdda vdda_latch  0

* ---- sense enable from a kit buffer on VDDA ----------------------------------
Vsrc   src  0 pulse(0 {vdd} 0.4n 50p 50p 1.95n {period})
Xbuf   src  0 0 vdda_enable vdda_enable sae sky130_fd_sc_hd__buf_2

* ---- sense path ----------------------------------------------------------------
Xlatch bl blb sae out outb vdda_latch 0 kalsa_latch
Xrbuf  outb 0 doutb vdda 0 kalsa_rbuf
Xrbufb out  0 dout  vdda 0 kalsa_rbuf
Cdout  dout  0 20f
Cdoutb doutb 0 20f

* ---- bitlines -----------------------------------------------------------------
* The first cycle reads the opposite value with the full split of a column
* read, then both bitlines are precharged to level times VDDA in P and split by
* drop in A.
Vbl    bl_src  0 pwl(0 {side > 0 ? 0 : level*vdd} 2.4n {side > 0 ? 0 : level*vdd} 2.45n {level*vdd}
+                    4.4n {level*vdd} 4.45n {side > 0 ? level*vdd : level*vdd - drop})
Vblb   blb_src 0 pwl(0 {side > 0 ? level*vdd : 0} 2.4n {side > 0 ? level*vdd : 0} 2.45n {level*vdd}
+                    4.4n {level*vdd} 4.45n {side > 0 ? level*vdd - drop : level*vdd})
Rbl    bl_src  bl  10k
Rblb   blb_src blb 10k
Cbl    bl  0 18f
Cblb   blb 0 18f

.control
* Vectors made before the first tran live in the const plot and survive
* every later run.
save v(sae) v(out) v(outb) v(dout) v(doutb) v(vdda)
+    i(vvdda) i(venable) i(vlatch)
compose polarities values 1 (-1) 1 (-1)
compose drops values 0.1 0.1 0.01 0.01
let index = 0
let errors = 0
let small_split_errors = 0
let side_now = 0
let drop_now = 0
let delays = vector(2)
let energies = vector(2)
let enable_energies = vector(2)
let latch_energies = vector(2)
let rbuf_energies = vector(2)

repeat 4
  let const.side_now = polarities[index]
  let const.drop_now = drops[index]
  alterparam side = $&side_now
  alterparam drop = $&drop_now
  reset
  tran 2p 12.6n
  let rail_a = v(vdda)[0]
  let half_a = rail_a/2

  * ---- decision at the end of S, reset before the next S --------------------
  meas tran dout_sensed find v(dout) at=8.3n
  meas tran doutb_sensed find v(doutb) at=8.3n
  meas tran dout_reset find v(dout) at=12.3n
  meas tran doutb_reset find v(doutb) at=12.3n
  meas tran out_reset find v(out) at=12.3n
  meas tran outb_reset find v(outb) at=12.3n
  meas tran sae_reset find v(sae) at=12.3n
  if side_now gt 0
    let falling = doutb_sensed
    let holding = dout_sensed
  else
    let falling = dout_sensed
    let holding = doutb_sensed
  end
  let decided = falling lt 0.2*rail_a and holding gt 0.8*rail_a
  if not decided
    if index lt 2
      let const.errors = errors + 1
    else
      let const.small_split_errors = small_split_errors + 1
    end
    echo "side $&side_now, split $&drop_now V: outputs $&dout_sensed, $&doutb_sensed at the end of S"
  end
  if min(dout_reset, doutb_reset) lt 0.9*rail_a or min(out_reset, outb_reset) lt 0.9*rail_a or sae_reset gt 0.1*rail_a
    let const.errors = errors + 1
    echo "side $&side_now, split $&drop_now V: reset incomplete before the next S"
  end

  * ---- energy and delay at the 100 mV split -------------------------------
  if index lt 2
    meas tran charge_a integ i(vvdda) from=6.3n to=12.3n
    meas tran charge_enable integ i(venable) from=6.3n to=12.3n
    meas tran charge_latch integ i(vlatch) from=6.3n to=12.3n
    let const.energies[index] = -charge_a*rail_a*1e15
    let const.enable_energies[index] = charge_enable*rail_a*1e15
    let const.latch_energies[index] = charge_latch*rail_a*1e15
    let const.rbuf_energies[index] = -(charge_a + charge_enable + charge_latch)*rail_a*1e15

    if decided
      meas tran t_enable when v(sae)=$&half_a rise=1 td=6.3n
      if side_now gt 0
        meas tran t_output when v(doutb)=$&half_a fall=1 td=6.3n
      else
        meas tran t_output when v(dout)=$&half_a fall=1 td=6.3n
      end
      let const.delays[index] = (t_output - t_enable)*1e12
    end
  end

  let const.index = index + 1
end

* ---- figures -----------------------------------------------------------------
echo "errors = $&errors"
echo "small_split_errors = $&small_split_errors"
if errors eq 0
  let energy_fj = vecmax(energies)
  let enable_fj = vecmax(enable_energies)
  let latch_fj = vecmax(latch_energies)
  let rbuf_fj = vecmax(rbuf_energies)
  let delay_ps = vecmax(delays)
  echo "energy_fj = $&energy_fj"
  echo "enable_fj = $&enable_fj"
  echo "latch_fj = $&latch_fj"
  echo "rbuf_fj = $&rbuf_fj"
  echo "delay_ps = $&delay_ps"
end
.endc

.end
