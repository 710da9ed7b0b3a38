lshift_novdda: level shifter and latch enable with the sense rail up and the array rail off
* ==============================================================================
* lshift_novdda.sp  Shifter hold state with VDDS up and VDDA at 0
* ==============================================================================
* VDDS ramps up while VDDA stays at 0 V until 1 us, so the settled figures are
* taken with the array rail off. VDDA then ramps with the shifter input low
* (the kit buffer follows its rail), and the ramp current and the final SAEH
* are given too.

.param hold_end = 1u
.param ramp = 50n

* ---- supplies ----------------------------------------------------------------
Vvdds  vdds 0 pwl(0 0 10n 0 {10n + ramp} {vdds})
Vvdda  vdda 0 pwl(0 0 {hold_end} 0 {hold_end + ramp} {vdd})

* ---- input from a kit buffer on VDDA, held low -------------------------------
Vsrc   src  0 0
Xbuf   src  0 0 vdda vdda sae sky130_fd_sc_hd__buf_2

* ---- shifter with its latch and restore buffer loads -------------------------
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
save v(saeh) v(vdds) v(vdda) i(vvdds)
tran 0.5n 1.3u

* ---- settled with VDDA at 0, the last 200 ns of the hold ---------------------
meas tran vdda_held max v(vdda) from=60n to=1u
meas tran saeh_held max v(saeh) from=800n to=1u
meas tran vdds_held avg v(vdds) from=800n to=1u
meas tran ivdds_held avg i(vvdds) from=800n to=1u
let saeh_pct = 100*saeh_held/vdds_held
let ivdds_ua = -ivdds_held*1e6
let vdda_held_mv = 1000*vdda_held

* ---- VDDA ramp and after ------------------------------------------------------
meas tran ivdds_ramp min i(vvdds) from=1u to=1.1u
meas tran saeh_ramp max v(saeh) from=1u to=1.3u
meas tran saeh_final find v(saeh) at=1.29u
let ivdds_ramp_ua = -ivdds_ramp*1e6
let saeh_ramp_pct = 100*saeh_ramp/vdds_held
let saeh_final_pct = 100*saeh_final/vdds_held
echo "vdda_held_mv = $&vdda_held_mv"
echo "saeh_pct = $&saeh_pct"
echo "ivdds_ua = $&ivdds_ua"
echo "ivdds_ramp_ua = $&ivdds_ramp_ua"
echo "saeh_ramp_pct = $&saeh_ramp_pct"
echo "saeh_final_pct = $&saeh_final_pct"
.endc

.end
