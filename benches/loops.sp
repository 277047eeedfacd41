recsdac loops: loop gains of the OTA, its common-mode loop, the followers and the filter op-amps

* OTA AND CMFB

* SUPPLIES AND REFERENCES
vc_vdda c_vdda 0 {vdd}
vc_vss c_vss 0 0

.include spice/scdac.sp
.include spice/core.sp
* Core's own configuration draws neither the DAC units nor the op-amps, so the deck brings their
* schematics. A configuration that lists them has these copies replaced by its own.
.include spice/dac_unit.sp
.include spice/opamp.sp

* Each copy of core is broken at its own break pins, between the chopper and the OTA's inputs and
* between the CMFB and the OTA's control gates.
* Reset has P1 and P1D high with the hold gates open; transfer has P2, P2D and P3 high.
* Each phase is read with the chop straight and swapped. The copies have their own references,
* so one injection in each copy is read in the same run.

* RESET, STRAIGHT COPY
vc_rs_vrefp c_rs_vrefp_source 0 2.5
rc_rs_vrefp c_rs_vrefp_source c_rs_vrefp 10
vc_rs_vrefn c_rs_vrefn_source 0 0.5
rc_rs_vrefn c_rs_vrefn_source c_rs_vrefn 10
vc_rs_vcm c_rs_vcm_source 0 1.5
rc_rs_vcm c_rs_vcm_source c_rs_vcm 10
xc_rs_dac
+ c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss
+ c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda
+ c_vdda c_vss c_vdda c_vss c_vss c_vdda c_vss c_vdda c_rs_vrefp c_rs_vrefn c_rs_vcm c_rs_sump c_rs_sumn c_rs_vdacp c_rs_vdacn c_vdda c_vss scdac
xc_rs_core c_rs_sump c_rs_sumn c_rs_vdacp c_rs_vdacn c_rs_holdp c_rs_holdn c_rs_vcm c_vdda c_vss c_vss c_vdda c_vss c_vdda c_vdda c_vss c_rs_ib c_vdda c_vss c_rs_chinp c_rs_chinn c_rs_inp c_rs_inn c_rs_cmcfb c_rs_cmc c_vdda c_vss core
ic_rs_ib c_rs_ib c_vss 20u
xc_rs_holdp c_rs_holdp c_vss cap_cmim w=63.2u l=63.2u
xc_rs_wirep c_rs_holdp c_vss cparasitic c=1p
rc_rs_holdp c_rs_holdp c_rs_vcm 1g
xc_rs_holdn c_rs_holdn c_vss cap_cmim w=63.2u l=63.2u
xc_rs_wiren c_rs_holdn c_vss cparasitic c=1p
rc_rs_holdn c_rs_holdn c_rs_vcm 1g

* differential break between the chopper and the OTA inputs
vc_rs_dp c_rs_inp c_rs_chinp dc 0 ac 0
vc_rs_dn c_rs_inn c_rs_chinn dc 0 ac 0
ic_rs_dp c_vss c_rs_chinp dc 0 ac 0
ic_rs_dn c_vss c_rs_chinn dc 0 ac 0

* common-mode break at the control gates
vc_rs_cm c_rs_cmc c_rs_cmcfb dc 0 ac 0
ic_rs_cm c_vss c_rs_cmcfb dc 0 ac 0
* The sense capacitors only hold charge, so a servo behind a large inductor sets the
* operating point the switched refresh would reach.
bc_rs_servo c_rs_servo c_vss v = v(xc_rs_core.vbn) + (v(c_rs_vdacp) + v(c_rs_vdacn))/2 - v(c_rs_vcm)
lc_rs_servo c_rs_servo c_rs_cmcfb 1g

* RESET, SWAPPED COPY
vc_rx_vrefp c_rx_vrefp_source 0 2.5
rc_rx_vrefp c_rx_vrefp_source c_rx_vrefp 10
vc_rx_vrefn c_rx_vrefn_source 0 0.5
rc_rx_vrefn c_rx_vrefn_source c_rx_vrefn 10
vc_rx_vcm c_rx_vcm_source 0 1.5
rc_rx_vcm c_rx_vcm_source c_rx_vcm 10
xc_rx_dac
+ c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss
+ c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda
+ c_vdda c_vss c_vdda c_vss c_vss c_vdda c_vss c_vdda c_rx_vrefp c_rx_vrefn c_rx_vcm c_rx_sump c_rx_sumn c_rx_vdacp c_rx_vdacn c_vdda c_vss scdac
xc_rx_core c_rx_sump c_rx_sumn c_rx_vdacp c_rx_vdacn c_rx_holdp c_rx_holdn c_rx_vcm c_vdda c_vss c_vss c_vdda c_vss c_vdda c_vss c_vdda c_rx_ib c_vdda c_vss c_rx_chinp c_rx_chinn c_rx_inp c_rx_inn c_rx_cmcfb c_rx_cmc c_vdda c_vss core
ic_rx_ib c_rx_ib c_vss 20u
xc_rx_holdp c_rx_holdp c_vss cap_cmim w=63.2u l=63.2u
xc_rx_wirep c_rx_holdp c_vss cparasitic c=1p
rc_rx_holdp c_rx_holdp c_rx_vcm 1g
xc_rx_holdn c_rx_holdn c_vss cap_cmim w=63.2u l=63.2u
xc_rx_wiren c_rx_holdn c_vss cparasitic c=1p
rc_rx_holdn c_rx_holdn c_rx_vcm 1g

* differential break between the chopper and the OTA inputs
vc_rx_dp c_rx_inp c_rx_chinp dc 0 ac 0
vc_rx_dn c_rx_inn c_rx_chinn dc 0 ac 0
ic_rx_dp c_vss c_rx_chinp dc 0 ac 0
ic_rx_dn c_vss c_rx_chinn dc 0 ac 0

* common-mode break at the control gates
vc_rx_cm c_rx_cmc c_rx_cmcfb dc 0 ac 0
ic_rx_cm c_vss c_rx_cmcfb dc 0 ac 0
* The sense capacitors only hold charge, so a servo behind a large inductor sets the
* operating point the switched refresh would reach.
bc_rx_servo c_rx_servo c_vss v = v(xc_rx_core.vbn) + (v(c_rx_vdacp) + v(c_rx_vdacn))/2 - v(c_rx_vcm)
lc_rx_servo c_rx_servo c_rx_cmcfb 1g

* TRANSFER, STRAIGHT COPY
vc_ts_vrefp c_ts_vrefp_source 0 2.5
rc_ts_vrefp c_ts_vrefp_source c_ts_vrefp 10
vc_ts_vrefn c_ts_vrefn_source 0 0.5
rc_ts_vrefn c_ts_vrefn_source c_ts_vrefn 10
vc_ts_vcm c_ts_vcm_source 0 1.5
rc_ts_vcm c_ts_vcm_source c_ts_vcm 10
xc_ts_dac
+ c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss
+ c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda
+ c_vss c_vdda c_vss c_vdda c_vdda c_vss c_vdda c_vss c_ts_vrefp c_ts_vrefn c_ts_vcm c_ts_sump c_ts_sumn c_ts_vdacp c_ts_vdacn c_vdda c_vss scdac
xc_ts_core c_ts_sump c_ts_sumn c_ts_vdacp c_ts_vdacn c_ts_holdp c_ts_holdn c_ts_vcm c_vss c_vdda c_vdda c_vss c_vdda c_vss c_vdda c_vss c_ts_ib c_vdda c_vss c_ts_chinp c_ts_chinn c_ts_inp c_ts_inn c_ts_cmcfb c_ts_cmc c_vdda c_vss core
ic_ts_ib c_ts_ib c_vss 20u
xc_ts_holdp c_ts_holdp c_vss cap_cmim w=63.2u l=63.2u
xc_ts_wirep c_ts_holdp c_vss cparasitic c=1p
rc_ts_holdp c_ts_holdp c_ts_vcm 1g
xc_ts_holdn c_ts_holdn c_vss cap_cmim w=63.2u l=63.2u
xc_ts_wiren c_ts_holdn c_vss cparasitic c=1p
rc_ts_holdn c_ts_holdn c_ts_vcm 1g

* differential break between the chopper and the OTA inputs
vc_ts_dp c_ts_inp c_ts_chinp dc 0 ac 0
vc_ts_dn c_ts_inn c_ts_chinn dc 0 ac 0
ic_ts_dp c_vss c_ts_chinp dc 0 ac 0
ic_ts_dn c_vss c_ts_chinn dc 0 ac 0
* The summing nodes have no DC path while the array sits on them, so large inductors close the loop at DC.
lc_ts_dcp c_ts_vdacn c_ts_sump 1g
lc_ts_dcn c_ts_vdacp c_ts_sumn 1g

* common-mode break at the control gates
vc_ts_cm c_ts_cmc c_ts_cmcfb dc 0 ac 0
ic_ts_cm c_vss c_ts_cmcfb dc 0 ac 0
* The sense capacitors only hold charge, so a servo behind a large inductor sets the
* operating point the switched refresh would reach.
bc_ts_servo c_ts_servo c_vss v = v(xc_ts_core.vbn) + (v(c_ts_vdacp) + v(c_ts_vdacn))/2 - v(c_ts_vcm)
lc_ts_servo c_ts_servo c_ts_cmcfb 1g

* TRANSFER, SWAPPED COPY
vc_tx_vrefp c_tx_vrefp_source 0 2.5
rc_tx_vrefp c_tx_vrefp_source c_tx_vrefp 10
vc_tx_vrefn c_tx_vrefn_source 0 0.5
rc_tx_vrefn c_tx_vrefn_source c_tx_vrefn 10
vc_tx_vcm c_tx_vcm_source 0 1.5
rc_tx_vcm c_tx_vcm_source c_tx_vcm 10
xc_tx_dac
+ c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss
+ c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vss c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda c_vdda
+ c_vss c_vdda c_vss c_vdda c_vdda c_vss c_vdda c_vss c_tx_vrefp c_tx_vrefn c_tx_vcm c_tx_sump c_tx_sumn c_tx_vdacp c_tx_vdacn c_vdda c_vss scdac
xc_tx_core c_tx_sump c_tx_sumn c_tx_vdacp c_tx_vdacn c_tx_holdp c_tx_holdn c_tx_vcm c_vss c_vdda c_vdda c_vss c_vdda c_vss c_vss c_vdda c_tx_ib c_vdda c_vss c_tx_chinp c_tx_chinn c_tx_inp c_tx_inn c_tx_cmcfb c_tx_cmc c_vdda c_vss core
ic_tx_ib c_tx_ib c_vss 20u
xc_tx_holdp c_tx_holdp c_vss cap_cmim w=63.2u l=63.2u
xc_tx_wirep c_tx_holdp c_vss cparasitic c=1p
rc_tx_holdp c_tx_holdp c_tx_vcm 1g
xc_tx_holdn c_tx_holdn c_vss cap_cmim w=63.2u l=63.2u
xc_tx_wiren c_tx_holdn c_vss cparasitic c=1p
rc_tx_holdn c_tx_holdn c_tx_vcm 1g

* differential break between the chopper and the OTA inputs
vc_tx_dp c_tx_inp c_tx_chinp dc 0 ac 0
vc_tx_dn c_tx_inn c_tx_chinn dc 0 ac 0
ic_tx_dp c_vss c_tx_chinp dc 0 ac 0
ic_tx_dn c_vss c_tx_chinn dc 0 ac 0
* The summing nodes have no DC path while the array sits on them, so large inductors close the loop at DC.
lc_tx_dcp c_tx_vdacn c_tx_sump 1g
lc_tx_dcn c_tx_vdacp c_tx_sumn 1g

* common-mode break at the control gates
vc_tx_cm c_tx_cmc c_tx_cmcfb dc 0 ac 0
ic_tx_cm c_vss c_tx_cmcfb dc 0 ac 0
* The sense capacitors only hold charge, so a servo behind a large inductor sets the
* operating point the switched refresh would reach.
bc_tx_servo c_tx_servo c_vss v = v(xc_tx_core.vbn) + (v(c_tx_vdacp) + v(c_tx_vdacn))/2 - v(c_tx_vcm)
lc_tx_servo c_tx_servo c_tx_cmcfb 1g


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
xo_f1 o_vcm o_fneg o_fout o_ib1 o_vdda 0 o_vdda 0 opamp tails=3 fold=2 miller=0.75
lo_f o_fout o_fneg 1g
co_f o_fneg o_ac 1
xo_fr1 o_fout o_fmid 0 rhigh w=4u l=57.5u
xo_fr2 o_fmid o_fin 0 rhigh w=4u l=57.5u
xo_fc1 o_fmid o_fsk cap_cmim w=115.4u l=115.4u
xo_fc2 o_fin 0 cap_cmim w=115.4u l=115.4u
xo_f2 o_fin o_fsk o_fsk o_ib2 o_vdda 0 o_vdda 0 opamp pairs=3 miller=1.3
ro_fl o_fsk 0 20k
co_fl o_fsk 0 5p

* SALLEN-KEY OP-AMP, LOOP BROKEN AT ITS INVERTING INPUT
xo_s1 o_vcm o_sfol o_sfol o_ib3 o_vdda 0 o_vdda 0 opamp tails=3 fold=2 miller=0.75
xo_sr1 o_sfol o_smid 0 rhigh w=4u l=57.5u
xo_sr2 o_smid o_sin 0 rhigh w=4u l=57.5u
xo_sc1 o_smid o_sout cap_cmim w=115.4u l=115.4u
xo_sc2 o_sin 0 cap_cmim w=115.4u l=115.4u
xo_s2 o_sin o_sneg o_sout o_ib4 o_vdda 0 o_vdda 0 opamp pairs=3 miller=1.3
lo_s o_sout o_sneg 1g
co_s o_sneg o_ac 1
ro_sl o_sout 0 20k
co_sl o_sout 0 5p

.control
* The gain of each break is Middlebrook's, from one voltage and one current injection.
* Each run injects into all four copies at once.

* DIFFERENTIAL, VOLTAGE INJECTION
alter @vc_rs_dp[acmag] = 0.5
alter @vc_rs_dn[acmag] = -0.5
alter @vc_rx_dp[acmag] = 0.5
alter @vc_rx_dn[acmag] = -0.5
alter @vc_ts_dp[acmag] = 0.5
alter @vc_ts_dn[acmag] = -0.5
alter @vc_tx_dp[acmag] = 0.5
alter @vc_tx_dn[acmag] = -0.5
ac dec 40 1e3 3e9
let c_tv_rs = -(v(c_rs_chinp) - v(c_rs_chinn))/(v(c_rs_inp) - v(c_rs_inn))
let c_tv_rx = -(v(c_rx_chinp) - v(c_rx_chinn))/(v(c_rx_inp) - v(c_rx_inn))
let c_tv_ts = -(v(c_ts_chinp) - v(c_ts_chinn))/(v(c_ts_inp) - v(c_ts_inn))
let c_tv_tx = -(v(c_tx_chinp) - v(c_tx_chinn))/(v(c_tx_inp) - v(c_tx_inn))
set c_voltage_plot = $curplot
alter @vc_rs_dp[acmag] = 0
alter @vc_rs_dn[acmag] = 0
alter @vc_rx_dp[acmag] = 0
alter @vc_rx_dn[acmag] = 0
alter @vc_ts_dp[acmag] = 0
alter @vc_ts_dn[acmag] = 0
alter @vc_tx_dp[acmag] = 0
alter @vc_tx_dn[acmag] = 0

* DIFFERENTIAL, CURRENT INJECTION
alter @ic_rs_dp[acmag] = 0.5
alter @ic_rs_dn[acmag] = -0.5
alter @ic_rx_dp[acmag] = 0.5
alter @ic_rx_dn[acmag] = -0.5
alter @ic_ts_dp[acmag] = 0.5
alter @ic_ts_dn[acmag] = -0.5
alter @ic_tx_dp[acmag] = 0.5
alter @ic_tx_dn[acmag] = -0.5
ac dec 40 1e3 3e9
let c_tv = {$c_voltage_plot}.c_tv_rs
let c_ix = -(i(vc_rs_dp) - i(vc_rs_dn))
let c_ti = (1 - c_ix)/c_ix
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_rsd = "$&c_pm"
set c_fc_rsd = "$&c_fc"
set c_dc_rsd = "$&c_dc"
let c_tv = {$c_voltage_plot}.c_tv_rx
let c_ix = -(i(vc_rx_dp) - i(vc_rx_dn))
let c_ti = (1 - c_ix)/c_ix
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_rxd = "$&c_pm"
set c_fc_rxd = "$&c_fc"
set c_dc_rxd = "$&c_dc"
let c_tv = {$c_voltage_plot}.c_tv_ts
let c_ix = -(i(vc_ts_dp) - i(vc_ts_dn))
let c_ti = (1 - c_ix)/c_ix
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_tsd = "$&c_pm"
set c_fc_tsd = "$&c_fc"
set c_dc_tsd = "$&c_dc"
let c_tv = {$c_voltage_plot}.c_tv_tx
let c_ix = -(i(vc_tx_dp) - i(vc_tx_dn))
let c_ti = (1 - c_ix)/c_ix
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_txd = "$&c_pm"
set c_fc_txd = "$&c_fc"
set c_dc_txd = "$&c_dc"
alter @ic_rs_dp[acmag] = 0
alter @ic_rs_dn[acmag] = 0
alter @ic_rx_dp[acmag] = 0
alter @ic_rx_dn[acmag] = 0
alter @ic_ts_dp[acmag] = 0
alter @ic_ts_dn[acmag] = 0
alter @ic_tx_dp[acmag] = 0
alter @ic_tx_dn[acmag] = 0

* COMMON MODE, VOLTAGE INJECTION
alter @vc_rs_cm[acmag] = 1.0
alter @vc_rx_cm[acmag] = 1.0
alter @vc_ts_cm[acmag] = 1.0
alter @vc_tx_cm[acmag] = 1.0
ac dec 40 1e3 3e9
let c_tv_rs = -v(c_rs_cmcfb)/v(c_rs_cmc)
let c_tv_rx = -v(c_rx_cmcfb)/v(c_rx_cmc)
let c_tv_ts = -v(c_ts_cmcfb)/v(c_ts_cmc)
let c_tv_tx = -v(c_tx_cmcfb)/v(c_tx_cmc)
set c_voltage_plot = $curplot
alter @vc_rs_cm[acmag] = 0
alter @vc_rx_cm[acmag] = 0
alter @vc_ts_cm[acmag] = 0
alter @vc_tx_cm[acmag] = 0

* COMMON MODE, CURRENT INJECTION
alter @ic_rs_cm[acmag] = 1.0
alter @ic_rx_cm[acmag] = 1.0
alter @ic_ts_cm[acmag] = 1.0
alter @ic_tx_cm[acmag] = 1.0
ac dec 40 1e3 3e9
let c_tv = {$c_voltage_plot}.c_tv_rs
let c_ix = -i(vc_rs_cm)
let c_ti = (1 - c_ix)/c_ix
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_rsc = "$&c_pm"
set c_fc_rsc = "$&c_fc"
set c_dc_rsc = "$&c_dc"
let c_tv = {$c_voltage_plot}.c_tv_rx
let c_ix = -i(vc_rx_cm)
let c_ti = (1 - c_ix)/c_ix
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_rxc = "$&c_pm"
set c_fc_rxc = "$&c_fc"
set c_dc_rxc = "$&c_dc"
let c_tv = {$c_voltage_plot}.c_tv_ts
let c_ix = -i(vc_ts_cm)
let c_ti = (1 - c_ix)/c_ix
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_tsc = "$&c_pm"
set c_fc_tsc = "$&c_fc"
set c_dc_tsc = "$&c_dc"
let c_tv = {$c_voltage_plot}.c_tv_tx
let c_ix = -i(vc_tx_cm)
let c_ti = (1 - c_ix)/c_ix
let c_loop = (c_tv*c_ti - 1)/(c_tv + c_ti + 2)
let c_mag = db(c_loop)
let c_ph = 180/pi*cph(c_loop)
meas ac c_fc when c_mag=0
meas ac c_phc find c_ph at=c_fc
meas ac c_dc find c_mag at=1e3
let c_pm = 180 + c_phc
set c_pm_txc = "$&c_pm"
set c_fc_txc = "$&c_fc"
set c_dc_txc = "$&c_dc"
alter @ic_rs_cm[acmag] = 0
alter @ic_rx_cm[acmag] = 0
alter @ic_ts_cm[acmag] = 0
alter @ic_tx_cm[acmag] = 0

* FIGURES
let ota_reset_straight_pm_deg = $c_pm_rsd
let ota_reset_swapped_pm_deg = $c_pm_rxd
let ota_transfer_straight_pm_deg = $c_pm_tsd
let ota_transfer_swapped_pm_deg = $c_pm_txd
let cm_reset_straight_pm_deg = $c_pm_rsc
let cm_reset_swapped_pm_deg = $c_pm_rxc
let cm_transfer_straight_pm_deg = $c_pm_tsc
let cm_transfer_swapped_pm_deg = $c_pm_txc
let ota_reset_ugf_mhz = $c_fc_rsd/1e6
let ota_transfer_ugf_mhz = $c_fc_tsd/1e6
let cm_reset_ugf_mhz = $c_fc_rsc/1e6
let cm_transfer_ugf_mhz = $c_fc_tsc/1e6
let ota_loop_gain_db = $c_dc_rsd
let ota_reset_pm_deg = ota_reset_straight_pm_deg
if ota_reset_swapped_pm_deg < ota_reset_pm_deg
  let ota_reset_pm_deg = ota_reset_swapped_pm_deg
end
let ota_transfer_pm_deg = ota_transfer_straight_pm_deg
if ota_transfer_swapped_pm_deg < ota_transfer_pm_deg
  let ota_transfer_pm_deg = ota_transfer_swapped_pm_deg
end
let cm_reset_pm_deg = cm_reset_straight_pm_deg
if cm_reset_swapped_pm_deg < cm_reset_pm_deg
  let cm_reset_pm_deg = cm_reset_swapped_pm_deg
end
let cm_transfer_pm_deg = cm_transfer_straight_pm_deg
if cm_transfer_swapped_pm_deg < cm_transfer_pm_deg
  let cm_transfer_pm_deg = cm_transfer_swapped_pm_deg
end
let pm_ota_deg = ota_reset_pm_deg
if ota_transfer_pm_deg < pm_ota_deg
  let pm_ota_deg = ota_transfer_pm_deg
end
let pm_cm_deg = cm_reset_pm_deg
if cm_transfer_pm_deg < pm_cm_deg
  let pm_cm_deg = cm_transfer_pm_deg
end
print ota_reset_straight_pm_deg ota_reset_swapped_pm_deg ota_transfer_straight_pm_deg ota_transfer_swapped_pm_deg
print cm_reset_straight_pm_deg cm_reset_swapped_pm_deg cm_transfer_straight_pm_deg cm_transfer_swapped_pm_deg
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
