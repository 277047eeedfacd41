recsdac loops: loop gains of the OTA, its common-mode loop, the followers and the filter op-amps

* OTA AND CMFB

* SUPPLIES AND REFERENCES
vc_vdda c_vdda 0 {vdd}
vc_vss c_vss 0 0
vc_vrefp c_vrefp_source 0 2.5
rc_vrefp c_vrefp_source c_vrefp 10
vc_vrefn c_vrefn_source 0 0.5
rc_vrefn c_vrefn_source c_vrefn 10
vc_vcm c_vcm_source 0 1.5
rc_vcm c_vcm_source c_vcm 10

.include spice/scdac.sp

* The common-mode control node is inside core, so each copy is wired from the core's leaves.
* Reset has P1 and P1D high with the hold gates open; transfer has P2, P2D and P3 high.

* RESET COPY
xc_r_dac
+ c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss
+ c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda
+ c_vdda c_vss c_vdda c_vss c_vss c_vdda c_vss c_vdda c_vrefp c_vrefn c_vcm c_r_sump c_r_sumn c_r_vdacp c_r_vdacn c_vdda c_vss scdac
xc_r_ota c_r_inp c_r_inn c_r_vdacp c_r_vdacn c_r_cmc c_r_vbn c_r_ib c_vdda c_vss c_vdda c_vss ota
xc_r_cmfb c_r_vdacp c_r_vdacn c_r_cmcfb c_r_vbn c_vcm c_vdda c_vss c_vss c_vdda c_vdda c_vss cmfb
xc_r_gatep c_r_vdacp c_r_holdp c_vss c_vdda c_vdda c_vss th_switch
xc_r_gaten c_r_vdacn c_r_holdn c_vss c_vdda c_vdda c_vss th_switch
ic_r_ib c_r_ib c_vss 20u
xc_r_holdp c_r_holdp c_vss cap_cmim w=63.2u l=63.2u
xc_r_wirep c_r_holdp c_vss cparasitic c=1p
rc_r_holdp c_r_holdp c_vcm 1g
xc_r_holdn c_r_holdn c_vss cap_cmim w=63.2u l=63.2u
xc_r_wiren c_r_holdn c_vss cparasitic c=1p
rc_r_holdn c_r_holdn c_vcm 1g

* differential break at the OTA inputs
vc_r_dp c_r_inp c_r_sump dc 0 ac 0
vc_r_dn c_r_inn c_r_sumn dc 0 ac 0
ic_r_dp c_vss c_r_sump dc 0 ac 0
ic_r_dn c_vss c_r_sumn dc 0 ac 0

* common-mode break at the control gates
vc_r_cm c_r_cmc c_r_cmcfb dc 0 ac 0
ic_r_cm c_vss c_r_cmcfb dc 0 ac 0
* The sense capacitors only hold charge, so a servo behind a large inductor sets the
* operating point the switched refresh would reach.
bc_r_servo c_r_servo c_vss v = v(c_r_vbn) + (v(c_r_vdacp) + v(c_r_vdacn))/2 - v(c_vcm)
lc_r_servo c_r_servo c_r_cmcfb 1g

* TRANSFER COPY
xc_t_dac
+ c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss
+ c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda
+ c_vss c_vdda c_vss c_vdda c_vdda c_vss c_vdda c_vss c_vrefp c_vrefn c_vcm c_t_sump c_t_sumn c_t_vdacp c_t_vdacn c_vdda c_vss scdac
xc_t_ota c_t_inp c_t_inn c_t_vdacp c_t_vdacn c_t_cmc c_t_vbn c_t_ib c_vdda c_vss c_vdda c_vss ota
xc_t_cmfb c_t_vdacp c_t_vdacn c_t_cmcfb c_t_vbn c_vcm c_vss c_vdda c_vdda c_vss c_vdda c_vss cmfb
xc_t_gatep c_t_vdacp c_t_holdp c_vdda c_vss c_vdda c_vss th_switch
xc_t_gaten c_t_vdacn c_t_holdn c_vdda c_vss c_vdda c_vss th_switch
ic_t_ib c_t_ib c_vss 20u
xc_t_holdp c_t_holdp c_vss cap_cmim w=63.2u l=63.2u
xc_t_wirep c_t_holdp c_vss cparasitic c=1p
rc_t_holdp c_t_holdp c_vcm 1g
xc_t_holdn c_t_holdn c_vss cap_cmim w=63.2u l=63.2u
xc_t_wiren c_t_holdn c_vss cparasitic c=1p
rc_t_holdn c_t_holdn c_vcm 1g

* differential break at the OTA inputs
vc_t_dp c_t_inp c_t_sump dc 0 ac 0
vc_t_dn c_t_inn c_t_sumn dc 0 ac 0
ic_t_dp c_vss c_t_sump dc 0 ac 0
ic_t_dn c_vss c_t_sumn dc 0 ac 0
* The summing nodes have no DC path while the array sits on them, so large inductors close the loop at DC.
lc_t_dcp c_t_vdacn c_t_sump 1g
lc_t_dcn c_t_vdacp c_t_sumn 1g

* common-mode break at the control gates
vc_t_cm c_t_cmc c_t_cmcfb dc 0 ac 0
ic_t_cm c_vss c_t_cmcfb dc 0 ac 0
* The sense capacitors only hold charge, so a servo behind a large inductor sets the
* operating point the switched refresh would reach.
bc_t_servo c_t_servo c_vss v = v(c_t_vbn) + (v(c_t_vdacp) + v(c_t_vdacn))/2 - v(c_vcm)
lc_t_servo c_t_servo c_t_cmcfb 1g


* OP-AMPS

* SUPPLY AND BIAS
vo_dd o_vdda 0 {vdd}
vo_cm o_vcmsrc 0 1.5
ro_cm o_vcmsrc o_vcm 10
io_b1 o_ib1 0 10u
io_b2 o_ib2 0 10u
io_b3 o_ib3 0 10u
io_b4 o_ib4 0 10u
vo_ac o_ac 0 dc 0 ac 1

* FOLLOWER, LOOP BROKEN AT ITS INVERTING INPUT
xo_c3f o_vcm 0 cap_cmim w=63.2u l=63.2u
xo_f1 o_vcm o_fneg o_fout o_ib1 o_vdda 0 o_vdda 0 opamp tails=2
lo_f o_fout o_fneg 1g
co_f o_fneg o_ac 1
xo_fr1 o_fout o_fmid 0 rhigh w=4u l=57.5u
xo_fr2 o_fmid o_fin 0 rhigh w=4u l=57.5u
xo_fc1 o_fmid o_fsk cap_cmim w=115.4u l=115.4u
xo_fc2 o_fin 0 cap_cmim w=115.4u l=115.4u
xo_f2 o_fin o_fsk o_fsk o_ib2 o_vdda 0 o_vdda 0 opamp
ro_fl o_fsk 0 20k
co_fl o_fsk 0 5p

* SALLEN-KEY OP-AMP, LOOP BROKEN AT ITS INVERTING INPUT
xo_s1 o_vcm o_sfol o_sfol o_ib3 o_vdda 0 o_vdda 0 opamp tails=2
xo_sr1 o_sfol o_smid 0 rhigh w=4u l=57.5u
xo_sr2 o_smid o_sin 0 rhigh w=4u l=57.5u
xo_sc1 o_smid o_sout cap_cmim w=115.4u l=115.4u
xo_sc2 o_sin 0 cap_cmim w=115.4u l=115.4u
xo_s2 o_sin o_sneg o_sout o_ib4 o_vdda 0 o_vdda 0 opamp
lo_s o_sout o_sneg 1g
co_s o_sneg o_ac 1
ro_sl o_sout 0 20k
co_sl o_sout 0 5p

.control
* The gain of each break is Middlebrook's, from one voltage and one current injection.

* RESET, DIFFERENTIAL
alter @vc_r_dp[acmag] = 0.5
alter @vc_r_dn[acmag] = -0.5
ac dec 40 1e3 3e9
let c_tv = -(v(c_r_sump) - v(c_r_sumn))/(v(c_r_inp) - v(c_r_inn))
set c_voltage_plot = $curplot
alter @vc_r_dp[acmag] = 0
alter @vc_r_dn[acmag] = 0
alter @ic_r_dp[acmag] = 0.5
alter @ic_r_dn[acmag] = -0.5
ac dec 40 1e3 3e9
let c_ix = -(i(vc_r_dp) - i(vc_r_dn))
let c_ti = (1 - c_ix)/c_ix
let c_tv = {$c_voltage_plot}.c_tv
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_rd = "$&c_pm"
set c_fc_rd = "$&c_fc"
set c_dc_rd = "$&c_dc"
alter @ic_r_dp[acmag] = 0
alter @ic_r_dn[acmag] = 0

* RESET, COMMON MODE
alter @vc_r_cm[acmag] = 1
ac dec 40 1e3 3e9
let c_tv = -v(c_r_cmcfb)/v(c_r_cmc)
set c_voltage_plot = $curplot
alter @vc_r_cm[acmag] = 0
alter @ic_r_cm[acmag] = 1
ac dec 40 1e3 3e9
let c_ix = -i(vc_r_cm)
let c_ti = (1 - c_ix)/c_ix
let c_tv = {$c_voltage_plot}.c_tv
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_rc = "$&c_pm"
set c_fc_rc = "$&c_fc"
set c_dc_rc = "$&c_dc"
alter @ic_r_cm[acmag] = 0

* TRANSFER, DIFFERENTIAL
alter @vc_t_dp[acmag] = 0.5
alter @vc_t_dn[acmag] = -0.5
ac dec 40 1e3 3e9
let c_tv = -(v(c_t_sump) - v(c_t_sumn))/(v(c_t_inp) - v(c_t_inn))
set c_voltage_plot = $curplot
alter @vc_t_dp[acmag] = 0
alter @vc_t_dn[acmag] = 0
alter @ic_t_dp[acmag] = 0.5
alter @ic_t_dn[acmag] = -0.5
ac dec 40 1e3 3e9
let c_ix = -(i(vc_t_dp) - i(vc_t_dn))
let c_ti = (1 - c_ix)/c_ix
let c_tv = {$c_voltage_plot}.c_tv
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_td = "$&c_pm"
set c_fc_td = "$&c_fc"
set c_dc_td = "$&c_dc"
alter @ic_t_dp[acmag] = 0
alter @ic_t_dn[acmag] = 0

* TRANSFER, COMMON MODE
alter @vc_t_cm[acmag] = 1
ac dec 40 1e3 3e9
let c_tv = -v(c_t_cmcfb)/v(c_t_cmc)
set c_voltage_plot = $curplot
alter @vc_t_cm[acmag] = 0
alter @ic_t_cm[acmag] = 1
ac dec 40 1e3 3e9
let c_ix = -i(vc_t_cm)
let c_ti = (1 - c_ix)/c_ix
let c_tv = {$c_voltage_plot}.c_tv
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_tc = "$&c_pm"
set c_fc_tc = "$&c_fc"
set c_dc_tc = "$&c_dc"
alter @ic_t_cm[acmag] = 0

* FIGURES
let ota_reset_pm_deg = $c_pm_rd
let ota_transfer_pm_deg = $c_pm_td
let cm_reset_pm_deg = $c_pm_rc
let cm_transfer_pm_deg = $c_pm_tc
let ota_reset_ugf_mhz = $c_fc_rd/1e6
let ota_transfer_ugf_mhz = $c_fc_td/1e6
let cm_reset_ugf_mhz = $c_fc_rc/1e6
let cm_transfer_ugf_mhz = $c_fc_tc/1e6
let ota_loop_gain_db = $c_dc_rd
let pm_ota_deg = ota_reset_pm_deg
if ota_transfer_pm_deg < ota_reset_pm_deg
  let pm_ota_deg = ota_transfer_pm_deg
end
let pm_cm_deg = cm_reset_pm_deg
if cm_transfer_pm_deg < cm_reset_pm_deg
  let pm_cm_deg = cm_transfer_pm_deg
end
print ota_reset_pm_deg ota_transfer_pm_deg cm_reset_pm_deg cm_transfer_pm_deg
print ota_reset_ugf_mhz ota_transfer_ugf_mhz cm_reset_ugf_mhz cm_transfer_ugf_mhz ota_loop_gain_db
print pm_ota_deg pm_cm_deg

save o_fout o_fneg o_sout o_sneg
ac dec 50 10 1g

* The section's capacitive feedforward can make the unwrapped phase step by a turn, so the
* phase at the crossing is reduced to one turn before the margin is taken.

* FOLLOWER
let o_tf = -v(o_fout)/v(o_fneg)
let o_tfdb = db(o_tf)
let o_tfph = cph(o_tf)*180/pi
meas ac o_fu when o_tfdb=0
meas ac o_fph find o_tfph at=$&o_fu
let o_pmf = 180 + o_fph - 360*floor((o_fph+180)/360)
echo pm_follower_deg = $&o_pmf

* FILTER
let o_ts = -v(o_sout)/v(o_sneg)
let o_tsdb = db(o_ts)
let o_tsph = cph(o_ts)*180/pi
meas ac o_su when o_tsdb=0
meas ac o_sph find o_tsph at=$&o_su
let o_pms = 180 + o_sph - 360*floor((o_sph+180)/360)
echo pm_filter_deg = $&o_pms
.endc
.end
