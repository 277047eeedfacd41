recsdac follower: hold gates, C3 and followers after a full-scale step and a 4-code step, filter as load
* Code 0 to code 30 at the P2 rise of clock 3, then 4 codes back at clock 12.

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vss vss 0 0
vcm vcm_source 0 1.5
rcm vcm_source vcm 10
vben ben 0 {vdd}
vbenb benb 0 0
vhcm hcm 0 0
vhcmb hcmb 0 {vdd}
iibias 0 ibias 10u

* TRACK PHASE
* P3 rises 97.8 ns into each clock, as t_dg after P2, and falls at the next clock edge.
.param period=162.7604n
.param t_p2=45n
.param t_p3=96.8n
.param edge=1n
vp3 p3_source 0 pulse(0 {vdd} {t_p3} {edge} {edge} {period-t_p3-2*edge} {period})
rp3 p3_source p3 100
vp3b p3b_source 0 pulse({vdd} 0 {t_p3} {edge} {edge} {period-t_p3-2*edge} {period})
rp3b p3b_source p3b 100

* OTA OUTPUT
* Full scale is 1.6675 V a side and 4 codes are 222 mV a side. The OTA output moves during P2.
.param t_full={3*period + t_p2}
.param t_four={12*period + t_p2}
.param ramp=15n
vdacp vdacp_source 0 pwl(0 0.66625 {t_full} 0.66625 {t_full+ramp} 2.33375
+ {t_four} 2.33375 {t_four+ramp} 2.11175)
rdacp vdacp_source vdacp 100
vdacn vdacn_source 0 pwl(0 2.33375 {t_full} 2.33375 {t_full+ramp} 0.66625
+ {t_four} 0.66625 {t_four+ramp} 0.88825)
rdacn vdacn_source vdacn 100

* BLOCKS
.include spice/th.sp
* The hold gates are drawn inside core, so this deck brings their schematic.
.include spice/th_switch.sp
.include spice/sk.sp
xbias ibias ben benb vdda vfol1 vfol2 vflt1 vflt2 vdda vdda vdda vss bias
xgatep vdacp holdp p3 p3b vdda vss th_switch
xgaten vdacn holdn p3 p3b vdda vss th_switch
xhold holdp holdn folp foln folp foln vcm hcm hcmb vfol1 vfol2 ben benb vdda vss th
xfilter folp foln outp outn outp outn hcm hcmb vflt1 vflt2 ben benb vdda vss sk

* LOAD
rloadp outp 0 20k
cloadp outp 0 5p
rloadn outn 0 20k
cloadn outn 0 5p

.ic v(holdp)=0.66625 v(holdn)=2.33375
.tran 0.2n {17*period + 100n} 0 0.5n
.control
save v(holdp) v(holdn) v(folp) v(foln) v(p3)
run
let period = 162.7604e-9
let t_p3 = 96.8e-9
let held = v(holdp) - v(holdn)

* SLEW AND OVERSHOOT
let t_start = 3*period
let t_end = 12*period
meas tran fol_p_final find v(folp) at=$&t_end
meas tran fol_n_final find v(foln) at=$&t_end
let rise_lo = 0.66625 + 0.2*1.6675
let rise_hi = 0.66625 + 0.8*1.6675
let fall_hi = 2.33375 - 0.2*1.6675
let fall_lo = 2.33375 - 0.8*1.6675
meas tran t_rise_lo when v(folp)=$&rise_lo rise=1 from=$&t_start
meas tran t_rise_hi when v(folp)=$&rise_hi rise=1 from=$&t_start
meas tran t_fall_hi when v(foln)=$&fall_hi fall=1 from=$&t_start
meas tran t_fall_lo when v(foln)=$&fall_lo fall=1 from=$&t_start
meas tran fol_p_max max v(folp) from=$&t_start to=$&t_end
meas tran fol_n_min min v(foln) from=$&t_start to=$&t_end
let slew_rise_vus = 0.6*1.6675/(t_rise_hi - t_rise_lo)/1e6
let slew_fall_vus = 0.6*1.6675/(t_fall_lo - t_fall_hi)/1e6
let over_rise = fol_p_max - fol_p_final
let over_fall = fol_n_final - fol_n_min
let overshoot_mv = 1e3*max(over_rise, over_fall)
print slew_rise_vus slew_fall_vus overshoot_mv

* IMBALANCE WHEN P3 FALLS AFTER THE FULL-SCALE STEP
let t_first = 4*period - 1e-9
meas tran imb_p find v(folp) at=$&t_first
meas tran hld_p find v(holdp) at=$&t_first
meas tran imb_n find v(foln) at=$&t_first
meas tran hld_n find v(holdn) at=$&t_first
let imbalance_p_mv = 1e3*(imb_p - hld_p)
let imbalance_n_mv = 1e3*(imb_n - hld_n)
print imbalance_p_mv imbalance_n_mv

* HOLD MOVEMENT
* Each hold runs from 5 ns after a P3 fall to the start of the next P3 rise. The kick is read on the
* differential held node over the eight holds after the full-scale step, the droop over the
* four holds after the 4-code step.
let kick = 0
let side = 0
let hold = 4
while hold < 16
  let h_from = hold*period + 5e-9
  let h_to = hold*period + t_p3
  meas tran h0 find held at=$&h_from
  meas tran hmax max held from=$&h_from to=$&h_to
  meas tran hmin min held from=$&h_from to=$&h_to
  meas tran p0 find v(holdp) at=$&h_from
  meas tran pmax max v(holdp) from=$&h_from to=$&h_to
  meas tran pmin min v(holdp) from=$&h_from to=$&h_to
  let move = max(hmax - h0, h0 - hmin)
  let side_move = max(pmax - p0, p0 - pmin)
  if hold = 12
    let hold_kick_mv = 1e3*kick
    let hold_kick_side_mv = 1e3*side
    let kick = 0
    let side = 0
  end
  if hold <> 12
    if move > kick
      let kick = move
    end
    if side_move > side
      let side = side_move
    end
  end
  let hold = hold + 1
end
let hold_droop_mv = 1e3*kick
let hold_droop_side_mv = 1e3*side
print hold_kick_mv hold_kick_side_mv hold_droop_mv hold_droop_side_mv
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(holdp) v(holdn) v(folp) v(foln) v(p3)
.endc
.end
