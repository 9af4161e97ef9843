rampnet lock: shift and excursion of X at the lock, at three staircase levels
.include spice/rampnet.spice
.param vddd=1.8

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCES, FINE RAMP AND STAIRCASE LEVELS
* Each copy of rampnet has its own sources, as one column sees them through 200 ohm.
vrefl vrefl_src 0 0.5
vrefm vrefm_src 0 0.5
vreft vreft_src 0 0.5
rrefl vrefl_src vrefl 200
rrefm vrefm_src vrefm 200
rreft vreft_src vreft 200
vrefhl vrefhl_src 0 0.51875
vrefhm vrefhm_src 0 0.51875
vrefht vrefht_src 0 0.51875
rrefhl vrefhl_src vrefhl 200
rrefhm vrefhm_src vrefhm 200
rrefht vrefht_src vrefht 200
vfinel finel_src 0 0.5
vfinem finem_src 0 0.5
vfinet finet_src 0 0.5
rfinel finel_src rampfl 200
rfinem finem_src rampfm 200
rfinet finet_src rampft 200
vlow low_src 0 0.2375
vmid mid_src 0 0.5
vtop top_src 0 0.8
rlow low_src low 200
rmid mid_src mid 200
rtop top_src top 200

* LOCK
* High for the first 10 ns, which charges the S1 and S2 bootstrap capacitors as the column's
* power-down does, then low while X settles, high at 50 ns and back at 150 ns. Driven through a kit
* buffer as from the control logic.
vlock lock_src 0 pwl(0 {vddd} 10n {vddd} 10.2n 0 50n 0 50.2n {vddd} 150n {vddd} 150.2n 0)
rlock lock_src lock_i 200
xblock lock_i 0 0 vddd vddd lock sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
* Each X carries the sampling side's load: Cs in series with the comparator input, S_h, its well
* and wiring, about 20 fF.
xlow low rampfl vrefl vrefhl xl1 xl2 lock vdda 0 rampnet
xmid mid rampfm vrefm vrefhm xm1 xm2 lock vdda 0 rampnet
xtop top rampft vreft vrefht xt1 xt2 lock vdda 0 rampnet
cl1 xl1 0 20f
cl2 xl2 0 20f
cm1 xm1 0 20f
cm2 xm2 0 20f
ct1 xt1 0 20f
ct2 xt2 0 20f

.control
set num_threads=1
save v(xl1) v(xl2) v(xm1) v(xm2) v(xt1) v(xt2) v(low) v(mid) v(top)
+ v(xlow.g1) v(xmid.g1) v(xtop.g1) v(xlow.ref_on) v(xmid.ref_on) v(xtop.ref_on)
+ v(xlow.ramp_on) v(xmid.ramp_on) v(xtop.ramp_on)
tran 0.05n 250n
let worst = 1e9
foreach node xl1 xm1 xt1
  meas tran before find v($node) at=49n
  meas tran after find v($node) at=100n
  let shift = (after - before) * 1000
  echo "$node shift $&shift mV"
  if shift < worst
    let worst = shift
  end
end
let x_shift_mv = worst

* X2 also drops by half a step, as its bottom plate moves from VREFH to the fine ramp
meas tran before find v(xm2) at=49n
meas tran after find v(xm2) at=100n
let x2_step_mv = (after - before) * 1000
print x_shift_mv x2_step_mv

* EXCURSION AT THE LOCK
* Outside the band between X's level before LOCK and its final locked level, from LOCK to 10 ns
* after it, which covers the bottom-plate transfer. X2's designed drop of half a step stays inside
* the band, so only a glitch counts.
foreach number 1 2
  let worst = 0
  foreach copy l m t
    meas tran start find v(x{$copy}{$number}) at=49n
    meas tran final find v(x{$copy}{$number}) at=100n
    meas tran peak max v(x{$copy}{$number}) from=50n to=60n
    meas tran dip min v(x{$copy}{$number}) from=50n to=60n
    let excursion = max(0, max(peak - max(start, final), min(start, final) - dip)) * 1000
    echo "x{$copy}{$number} excursion $&excursion mV"
    let worst = max(worst, excursion)
  end
  let x{$number}_excursion_mv = worst
end
print x1_excursion_mv x2_excursion_mv

* BREAK BEFORE MAKE
* A switch counts as off once its gate is within 0.35 V of its source, below any threshold at
* these corners, and as on from the same level. S3 to S6 have their sources near 0.5 V.
let gap = 1e9
foreach copy low mid top
  meas tran level find v({$copy}) at=49n
  let s1_level = level + 0.35
  meas tran t_s1_off when v(x{$copy}.g1)=$&s1_level fall=1 td=50n
  meas tran t_ref_off when v(x{$copy}.ref_on)=0.85 fall=1 td=50n
  meas tran t_ramp_on when v(x{$copy}.ramp_on)=0.85 rise=1 td=50n
  meas tran t_ramp_off when v(x{$copy}.ramp_on)=0.85 fall=1 td=150n
  meas tran t_ref_on when v(x{$copy}.ref_on)=0.85 rise=1 td=150n
  let lock_s1_ref = (t_ref_off - t_s1_off) * 1e9
  let lock_ref_ramp = (t_ramp_on - t_ref_off) * 1e9
  let unlock_ramp_ref = (t_ref_on - t_ramp_off) * 1e9
  echo "x{$copy} gaps: S1 to S3 $&lock_s1_ref ns, S3 to S5 $&lock_ref_ramp ns, S5 to S3 $&unlock_ramp_ref ns"
  let gap = min(gap, min(lock_s1_ref, min(lock_ref_ramp, unlock_ramp_ref)))
end
let bbm_gap_ns = gap
print bbm_gap_ns
.endc
.end
