lshift: sense enable shifter delay into the latch enable load
* ==============================================================================
* lshift.sp  Level shifter delay with the latch tail load
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
Vvdda  vdda 0 {vdd}
Vvdds  vdds 0 {vdds}

* ---- sense enable from a kit buffer on VDDA --------------------------------
Vsrc   src  0 pulse(0 {vdd} 0.3n 50p 50p 1.5n 4n)
Xbuf   src  0 0 vdda vdda sae sky130_fd_sc_hd__buf_2

* ---- shifter into the latch ------------------------------------------------
Xshift sae saeh vdda vdds 0 kalsa_lshift
Xlatch bl blb saeh out outb vdds 0 kalsa_latch

* ---- bitlines, one read split ---------------------------------------------
Vbl    bl_src  0 {vdd}
Vblb   blb_src 0 {vdd - 0.2}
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
save v(sae) v(saeh) v(vdda) v(vdds)
tran 2p 3.5n
let half_in  = v(vdda)[0]/2
let half_out = v(vdds)[0]/2
meas tran t_in_rise  when v(sae)=half_in  rise=1
meas tran t_out_rise when v(saeh)=half_out rise=1
meas tran t_in_fall  when v(sae)=half_in  fall=1
meas tran t_out_fall when v(saeh)=half_out fall=1
let rise_ps = (t_out_rise - t_in_rise)*1e12
let fall_ps = (t_out_fall - t_in_fall)*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc

.end
