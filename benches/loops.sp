recsdac loops: loop gains of the OTA, its common-mode loop, the followers and the filter op-amps

* The first direct Newton solve of the operating point stalls for many minutes at ss_cold with the
* op-amp copies in the deck, so ngspice starts with gmin stepping.
.option noopiter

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


* FOLLOWERS AND FILTER OP-AMPS
* Three copies of the hold capacitors, followers and sections as they sit in the chain, held at VCM,
* at code 0 (holdp at the low end of the held range and holdn at the high end) and at code 4,
* where the NMOS pair of holdp's follower and the PMOS pair of holdn's are still turning on.
* The hold gates track, so each follower's input sits on its DAC side, which is the stiffer case.
* Each loop is broken at its op-amp's output pin, where all of its feedback passes, and each copy
* has its own bias.

* SUPPLY AND REFERENCES
vo_dd o_vdda 0 {vdd}
vo_cm o_vcm_source 0 1.5
ro_cm o_vcm_source o_vcm 10

* HELD AT VCM
vo_m_dacp o_m_dacp_source 0 1.5
ro_m_dacp o_m_dacp_source o_m_dacp 10
vo_m_dacn o_m_dacn_source 0 1.5
ro_m_dacn o_m_dacn_source o_m_dacn 10
io_m_ibias 0 o_m_ibias 10u
xo_m_bias o_m_ibias o_vdda 0 o_vdda o_m_ibf1 o_m_ibf2 o_m_ibs1 o_m_ibs2 o_vdda o_vdda o_vdda 0 bias
xo_m_gatep o_m_dacp o_m_holdp o_vdda 0 o_vdda 0 th_switch
xo_m_gaten o_m_dacn o_m_holdn o_vdda 0 o_vdda 0 th_switch
xo_m_hold o_m_holdp o_m_holdn o_m_folp o_m_foln o_m_folp_amp o_m_foln_amp o_vcm 0 o_vdda o_m_ibf1 o_m_ibf2 o_vdda 0 o_vdda 0 th
xo_m_filter o_m_folp o_m_foln o_m_outp o_m_outn o_m_outp_amp o_m_outn_amp 0 o_vdda o_m_ibs1 o_m_ibs2 o_vdda 0 o_vdda 0 sk
ro_m_loadp o_m_outp 0 20k
co_m_loadp o_m_outp 0 5p
ro_m_loadn o_m_outn 0 20k
co_m_loadn o_m_outn 0 5p

* HELD AT CODE 0
vo_e_dacp o_e_dacp_source 0 0.66625
ro_e_dacp o_e_dacp_source o_e_dacp 10
vo_e_dacn o_e_dacn_source 0 2.33375
ro_e_dacn o_e_dacn_source o_e_dacn 10
io_e_ibias 0 o_e_ibias 10u
xo_e_bias o_e_ibias o_vdda 0 o_vdda o_e_ibf1 o_e_ibf2 o_e_ibs1 o_e_ibs2 o_vdda o_vdda o_vdda 0 bias
xo_e_gatep o_e_dacp o_e_holdp o_vdda 0 o_vdda 0 th_switch
xo_e_gaten o_e_dacn o_e_holdn o_vdda 0 o_vdda 0 th_switch
xo_e_hold o_e_holdp o_e_holdn o_e_folp o_e_foln o_e_folp_amp o_e_foln_amp o_vcm 0 o_vdda o_e_ibf1 o_e_ibf2 o_vdda 0 o_vdda 0 th
xo_e_filter o_e_folp o_e_foln o_e_outp o_e_outn o_e_outp_amp o_e_outn_amp 0 o_vdda o_e_ibs1 o_e_ibs2 o_vdda 0 o_vdda 0 sk
ro_e_loadp o_e_outp 0 20k
co_e_loadp o_e_outp 0 5p
ro_e_loadn o_e_outn 0 20k
co_e_loadn o_e_outn 0 5p

* HELD AT CODE 4
vo_q_dacp o_q_dacp_source 0 0.88825
ro_q_dacp o_q_dacp_source o_q_dacp 10
vo_q_dacn o_q_dacn_source 0 2.11175
ro_q_dacn o_q_dacn_source o_q_dacn 10
io_q_ibias 0 o_q_ibias 10u
xo_q_bias o_q_ibias o_vdda 0 o_vdda o_q_ibf1 o_q_ibf2 o_q_ibs1 o_q_ibs2 o_vdda o_vdda o_vdda 0 bias
xo_q_gatep o_q_dacp o_q_holdp o_vdda 0 o_vdda 0 th_switch
xo_q_gaten o_q_dacn o_q_holdn o_vdda 0 o_vdda 0 th_switch
xo_q_hold o_q_holdp o_q_holdn o_q_folp o_q_foln o_q_folp_amp o_q_foln_amp o_vcm 0 o_vdda o_q_ibf1 o_q_ibf2 o_vdda 0 o_vdda 0 th
xo_q_filter o_q_folp o_q_foln o_q_outp o_q_outn o_q_outp_amp o_q_outn_amp 0 o_vdda o_q_ibs1 o_q_ibs2 o_vdda 0 o_vdda 0 sk
ro_q_loadp o_q_outp 0 20k
co_q_loadp o_q_outp 0 5p
ro_q_loadn o_q_outn 0 20k
co_q_loadn o_q_outn 0 5p

* BREAKS
vo_m_folp o_m_folp o_m_folp_amp dc 0 ac 0
io_m_folp 0 o_m_folp_amp dc 0 ac 0
vo_m_foln o_m_foln o_m_foln_amp dc 0 ac 0
io_m_foln 0 o_m_foln_amp dc 0 ac 0
vo_e_folp o_e_folp o_e_folp_amp dc 0 ac 0
io_e_folp 0 o_e_folp_amp dc 0 ac 0
vo_e_foln o_e_foln o_e_foln_amp dc 0 ac 0
io_e_foln 0 o_e_foln_amp dc 0 ac 0
vo_m_outp o_m_outp o_m_outp_amp dc 0 ac 0
io_m_outp 0 o_m_outp_amp dc 0 ac 0
vo_m_outn o_m_outn o_m_outn_amp dc 0 ac 0
io_m_outn 0 o_m_outn_amp dc 0 ac 0
vo_e_outp o_e_outp o_e_outp_amp dc 0 ac 0
io_e_outp 0 o_e_outp_amp dc 0 ac 0
vo_e_outn o_e_outn o_e_outn_amp dc 0 ac 0
io_e_outn 0 o_e_outn_amp dc 0 ac 0
vo_q_folp o_q_folp o_q_folp_amp dc 0 ac 0
io_q_folp 0 o_q_folp_amp dc 0 ac 0
vo_q_foln o_q_foln o_q_foln_amp dc 0 ac 0
io_q_foln 0 o_q_foln_amp dc 0 ac 0
vo_q_outp o_q_outp o_q_outp_amp dc 0 ac 0
io_q_outp 0 o_q_outp_amp dc 0 ac 0
vo_q_outn o_q_outn o_q_outn_amp dc 0 ac 0
io_q_outn 0 o_q_outn_amp dc 0 ac 0

.include spice/th.sp
.include spice/sk.sp
.include spice/bias.sp
* The hold gates are drawn inside core, so this deck brings their schematic.
.include spice/th_switch.sp

.control
* The gain of each break is Middlebrook's, from one voltage and one current injection.
* Each run injects into all four copies at once. The followers ride on the differential runs
* and the filter op-amps on the common-mode runs, and the phase at their crossings is reduced to
* one turn before the margin is taken, because the section's capacitive feedforward can step the
* unwrapped phase by a turn.

* DIFFERENTIAL, VOLTAGE INJECTION
alter @vc_rs_dp[acmag] = 0.5
alter @vc_rs_dn[acmag] = -0.5
alter @vc_rx_dp[acmag] = 0.5
alter @vc_rx_dn[acmag] = -0.5
alter @vc_ts_dp[acmag] = 0.5
alter @vc_ts_dn[acmag] = -0.5
alter @vc_tx_dp[acmag] = 0.5
alter @vc_tx_dn[acmag] = -0.5
alter @vo_m_folp[acmag] = 1
alter @vo_m_foln[acmag] = 1
alter @vo_e_folp[acmag] = 1
alter @vo_q_folp[acmag] = 1
alter @vo_e_foln[acmag] = 1
alter @vo_q_foln[acmag] = 1
ac dec 40 1e3 3e9
let c_tv_rs = -(v(c_rs_chinp) - v(c_rs_chinn))/(v(c_rs_inp) - v(c_rs_inn))
let c_tv_rx = -(v(c_rx_chinp) - v(c_rx_chinn))/(v(c_rx_inp) - v(c_rx_inn))
let c_tv_ts = -(v(c_ts_chinp) - v(c_ts_chinn))/(v(c_ts_inp) - v(c_ts_inn))
let c_tv_tx = -(v(c_tx_chinp) - v(c_tx_chinn))/(v(c_tx_inp) - v(c_tx_inn))
set c_voltage_plot = $curplot
foreach o_loop m_folp m_foln e_folp e_foln q_folp q_foln
  let o_tv_{$o_loop} = -v(o_{$o_loop}_amp)/v(o_{$o_loop})
end
alter @vo_m_folp[acmag] = 0
alter @vo_m_foln[acmag] = 0
alter @vo_e_folp[acmag] = 0
alter @vo_q_folp[acmag] = 0
alter @vo_e_foln[acmag] = 0
alter @vo_q_foln[acmag] = 0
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
alter @io_m_folp[acmag] = 1
alter @io_m_foln[acmag] = 1
alter @io_e_folp[acmag] = 1
alter @io_q_folp[acmag] = 1
alter @io_e_foln[acmag] = 1
alter @io_q_foln[acmag] = 1
ac dec 40 1e3 3e9
foreach o_loop m_folp m_foln e_folp e_foln q_folp q_foln
  let o_tv = {$c_voltage_plot}.o_tv_{$o_loop}
  let o_ix = -i(vo_{$o_loop})
  let o_ti = (1 - o_ix)/o_ix
  let o_loop_gain = (o_tv*o_ti - 1)/(o_tv + o_ti + 2)
  let o_mag = db(o_loop_gain)
  let o_ph = 180/pi*cph(o_loop_gain)
  meas ac o_fc when o_mag=0
  meas ac o_phc find o_ph at=o_fc
  let o_pm = 180 + o_phc - 360*floor((o_phc+180)/360)
  let o_turn = o_phc - o_pm
  meas ac o_fturn when o_ph=o_turn from=o_fc
  meas ac o_gturn find o_mag at=o_fturn
  let o_gm = -o_gturn
  set o_pm_{$o_loop} = "$&o_pm"
  set o_gm_{$o_loop} = "$&o_gm"
end
alter @io_m_folp[acmag] = 0
alter @io_m_foln[acmag] = 0
alter @io_e_folp[acmag] = 0
alter @io_q_folp[acmag] = 0
alter @io_e_foln[acmag] = 0
alter @io_q_foln[acmag] = 0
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
alter @vo_m_outp[acmag] = 1
alter @vo_m_outn[acmag] = 1
alter @vo_e_outp[acmag] = 1
alter @vo_q_outp[acmag] = 1
alter @vo_e_outn[acmag] = 1
alter @vo_q_outn[acmag] = 1
ac dec 40 1e3 3e9
let c_tv_rs = -v(c_rs_cmcfb)/v(c_rs_cmc)
let c_tv_rx = -v(c_rx_cmcfb)/v(c_rx_cmc)
let c_tv_ts = -v(c_ts_cmcfb)/v(c_ts_cmc)
let c_tv_tx = -v(c_tx_cmcfb)/v(c_tx_cmc)
set c_voltage_plot = $curplot
foreach o_loop m_outp m_outn e_outp e_outn q_outp q_outn
  let o_tv_{$o_loop} = -v(o_{$o_loop}_amp)/v(o_{$o_loop})
end
alter @vo_m_outp[acmag] = 0
alter @vo_m_outn[acmag] = 0
alter @vo_e_outp[acmag] = 0
alter @vo_q_outp[acmag] = 0
alter @vo_e_outn[acmag] = 0
alter @vo_q_outn[acmag] = 0
alter @vc_rs_cm[acmag] = 0
alter @vc_rx_cm[acmag] = 0
alter @vc_ts_cm[acmag] = 0
alter @vc_tx_cm[acmag] = 0

* COMMON MODE, CURRENT INJECTION
alter @ic_rs_cm[acmag] = 1.0
alter @ic_rx_cm[acmag] = 1.0
alter @ic_ts_cm[acmag] = 1.0
alter @ic_tx_cm[acmag] = 1.0
alter @io_m_outp[acmag] = 1
alter @io_m_outn[acmag] = 1
alter @io_e_outp[acmag] = 1
alter @io_q_outp[acmag] = 1
alter @io_e_outn[acmag] = 1
alter @io_q_outn[acmag] = 1
ac dec 40 1e3 3e9
foreach o_loop m_outp m_outn e_outp e_outn q_outp q_outn
  let o_tv = {$c_voltage_plot}.o_tv_{$o_loop}
  let o_ix = -i(vo_{$o_loop})
  let o_ti = (1 - o_ix)/o_ix
  let o_loop_gain = (o_tv*o_ti - 1)/(o_tv + o_ti + 2)
  let o_mag = db(o_loop_gain)
  let o_ph = 180/pi*cph(o_loop_gain)
  meas ac o_fc when o_mag=0
  meas ac o_phc find o_ph at=o_fc
  let o_pm = 180 + o_phc - 360*floor((o_phc+180)/360)
  let o_turn = o_phc - o_pm
  meas ac o_fturn when o_ph=o_turn from=o_fc
  meas ac o_gturn find o_mag at=o_fturn
  let o_gm = -o_gturn
  set o_pm_{$o_loop} = "$&o_pm"
  set o_gm_{$o_loop} = "$&o_gm"
end
alter @io_m_outp[acmag] = 0
alter @io_m_outn[acmag] = 0
alter @io_e_outp[acmag] = 0
alter @io_q_outp[acmag] = 0
alter @io_e_outn[acmag] = 0
alter @io_q_outn[acmag] = 0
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

* FOLLOWERS AND FILTER OP-AMPS
* The lower half of the held range is holdp's loops at codes 0 and 4, the upper half holdn's.
let pm_follower_vcm_deg = $o_pm_m_folp
if $o_pm_m_foln < pm_follower_vcm_deg
  let pm_follower_vcm_deg = $o_pm_m_foln
end
let pm_follower_low_deg = $o_pm_e_folp
if $o_pm_q_folp < pm_follower_low_deg
  let pm_follower_low_deg = $o_pm_q_folp
end
let pm_follower_high_deg = $o_pm_e_foln
if $o_pm_q_foln < pm_follower_high_deg
  let pm_follower_high_deg = $o_pm_q_foln
end
let pm_filter_vcm_deg = $o_pm_m_outp
if $o_pm_m_outn < pm_filter_vcm_deg
  let pm_filter_vcm_deg = $o_pm_m_outn
end
let pm_filter_low_deg = $o_pm_e_outp
if $o_pm_q_outp < pm_filter_low_deg
  let pm_filter_low_deg = $o_pm_q_outp
end
let pm_filter_high_deg = $o_pm_e_outn
if $o_pm_q_outn < pm_filter_high_deg
  let pm_filter_high_deg = $o_pm_q_outn
end
let pm_follower_deg = pm_follower_vcm_deg
if pm_follower_low_deg < pm_follower_deg
  let pm_follower_deg = pm_follower_low_deg
end
if pm_follower_high_deg < pm_follower_deg
  let pm_follower_deg = pm_follower_high_deg
end
let pm_filter_deg = pm_filter_vcm_deg
if pm_filter_low_deg < pm_filter_deg
  let pm_filter_deg = pm_filter_low_deg
end
if pm_filter_high_deg < pm_filter_deg
  let pm_filter_deg = pm_filter_high_deg
end
let gm_follower_db = $o_gm_m_folp
let gm_filter_db = $o_gm_m_outp
if $o_gm_m_foln < gm_follower_db
  let gm_follower_db = $o_gm_m_foln
end
if $o_gm_e_folp < gm_follower_db
  let gm_follower_db = $o_gm_e_folp
end
if $o_gm_e_foln < gm_follower_db
  let gm_follower_db = $o_gm_e_foln
end
if $o_gm_q_folp < gm_follower_db
  let gm_follower_db = $o_gm_q_folp
end
if $o_gm_q_foln < gm_follower_db
  let gm_follower_db = $o_gm_q_foln
end
if $o_gm_m_outn < gm_filter_db
  let gm_filter_db = $o_gm_m_outn
end
if $o_gm_e_outp < gm_filter_db
  let gm_filter_db = $o_gm_e_outp
end
if $o_gm_e_outn < gm_filter_db
  let gm_filter_db = $o_gm_e_outn
end
if $o_gm_q_outp < gm_filter_db
  let gm_filter_db = $o_gm_q_outp
end
if $o_gm_q_outn < gm_filter_db
  let gm_filter_db = $o_gm_q_outn
end
print pm_follower_vcm_deg pm_follower_low_deg pm_follower_high_deg pm_follower_deg gm_follower_db
print pm_filter_vcm_deg pm_filter_low_deg pm_filter_high_deg pm_filter_deg gm_filter_db
.endc
.end
