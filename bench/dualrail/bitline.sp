dualrail bitline: bitline restore charge per read against precharge level
* ==============================================================================
* bitline.sp  Bitline charge per read at a set precharge level
* ==============================================================================
* The column's blocks on the schematic, with the precharge on its own rail at
* level times VDDA. Two reads of a stored 0 in cell 0 run at 2 ns a phase
* (P A S P A S P), and the precharge rail's charge is taken over the second
* P A S cycle, which restores the first read. bl_start_mv is BL as the second
* read begins, and short_mv how far BL is from the level at the end of the
* last P. Wiring is the extracted figure
* of the drawn bitlines, 12.6 fF on BL and 11.2 fF on BLB.

.param level = 1

* ---- supplies ----------------------------------------------------------------
Vvdda  vdda 0 {vdd}
Vvdds  vdds 0 {vdds}
Vpre   vpre 0 {level*vdd}

* ---- phases through kit buffers on VDDA ----------------------------------------
Vpch   pch_src 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 8n 0 8.05n {vdd}
+                    12n {vdd} 12.05n 0)
Vwlb   wlb_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0
+                    10n 0 10.05n {vdd})
Rpch   pch_src pch_in 100
Rwlb   wlb_src wlb_in 100
Xbpch  pch_in 0 0 vdda vdda pchb sky130_fd_sc_hd__buf_2
Xbwlb  wlb_in 0 0 vdda vdda wlb  sky130_fd_sc_hd__buf_2

* ---- word line ---------------------------------------------------------------
Xwd    wlb wl vdda 0 kalsa_wldrv
Xload  wl vdda 0 kalsa_wlload

* ---- bitline pair ------------------------------------------------------------
Xpre   bl blb pchb vpre kalsa_precharge
Xwdrv  bl blb 0 0 vdda 0 kalsa_wdrv
Xsa    bl blb 0 out outb vdds 0 kalsa_latch
Cwbl   bl  0 12.6f
Cwblb  blb 0 11.2f
Xc0    bl blb wl vdda 0 kalsa_bitcell
Xc1    bl blb 0  vdda 0 kalsa_bitcell
Xc2    bl blb 0  vdda 0 kalsa_bitcell
Xc3    bl blb 0  vdda 0 kalsa_bitcell
Xc4    bl blb 0  vdda 0 kalsa_bitcell
Xc5    bl blb 0  vdda 0 kalsa_bitcell
Xc6    bl blb 0  vdda 0 kalsa_bitcell
Xc7    bl blb 0  vdda 0 kalsa_bitcell
Xc8    bl blb 0  vdda 0 kalsa_bitcell
Xc9    bl blb 0  vdda 0 kalsa_bitcell
Xc10   bl blb 0  vdda 0 kalsa_bitcell
Xc11   bl blb 0  vdda 0 kalsa_bitcell
Xc12   bl blb 0  vdda 0 kalsa_bitcell
Xc13   bl blb 0  vdda 0 kalsa_bitcell
Xc14   bl blb 0  vdda 0 kalsa_bitcell
Xc15   bl blb 0  vdda 0 kalsa_bitcell

* ---- stored data -------------------------------------------------------------
.ic v(xc0.q)=0 v(xc0.qb)={vdd}

.control
save v(bl) v(blb) v(pchb) v(vpre) v(vdda) i(vpre)
tran 5p 18n
let level_v = v(vpre)[0]
let rail_a = v(vdda)[0]

* ---- bitlines at sense enable and before the restore -------------------------
meas tran bl_sense find v(bl) at=9.95n
meas tran blb_sense find v(blb) at=9.95n
meas tran bl_end find v(bl) at=11.95n
let split_mv = (blb_sense - bl_sense)*1000
let bl_end_mv = bl_end*1000
let precharge_mv = level_v*1000

* ---- charge of one read from the precharge rail ------------------------------
meas tran charge_pre integ i(vpre) from=5.95n to=11.95n
let pre_fc = -charge_pre*1e15
let pre_fj = pre_fc*level_v
let pre_linear_fj = pre_fc*rail_a

* ---- restore after the second read -------------------------------------------
* P ends at 14 ns. The run goes on to 18 ns with PCHB low, so that a restore
* slower than P is still timed.
let settled = level_v - 0.01
let half_a = rail_a/2
meas tran bl_start find v(bl) at=7.95n
meas tran bl_p_end find v(bl) at=13.95n
let bl_start_mv = bl_start*1000
let short_mv = (level_v - bl_p_end)*1000
meas tran t_pch when v(pchb)=$&half_a fall=1 td=11.5n
meas tran bl_last find v(bl) at=17.95n
let restored = bl_last ge settled

echo "precharge_mv = $&precharge_mv"
echo "bl_start_mv = $&bl_start_mv"
echo "split_mv = $&split_mv"
echo "bl_end_mv = $&bl_end_mv"
echo "pre_fc = $&pre_fc"
echo "pre_fj = $&pre_fj"
echo "pre_linear_fj = $&pre_linear_fj"
echo "short_mv = $&short_mv"
echo "restored = $&restored"
if restored
  meas tran t_restored when v(bl)=$&settled rise=1 td=11.5n
  let restore_ps = (t_restored - t_pch)*1e12
  echo "restore_ps = $&restore_ps"
end
.endc

.end
