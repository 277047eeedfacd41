recsdac rewake: EN low for 15 clocks after a full-scale hold, then the wake-up of the hold followers and filter
* The sequencer's timing is written out as sources: RUN at a 0 dBFS peak, SLEEP for 8 clocks,
* OFF for 15 clocks, WAKE for 25 clocks with the outputs joined, then RUN at code 15 and a
* step to code 16 after 44 clocks, once the common mode has settled at ss_cold.

* SUPPLIES AND REFERENCES
vdda vdda 0 pwl(0 0 100n {vdd})
vss vss 0 0
vcm vcm_source 0 pwl(0 0 100n 1.5)
rcm vcm_source vcm 10

* SEQUENCE
.param period=162.7604n
.param t_bias=0.2u
.param t_sleep=5u
.param t_off={t_sleep + 8*period}
.param t_en={t_off + 15*period}
.param t_wake={t_en + 3*period}
.param t_run={t_wake + 25*period}
.param edge=0.3n
.param t_code={t_run + 44*period}
.param t_p3=96.8n

* ENABLE, ACTIVE IN RUN, SLEEP AND WAKE
vben ben_source 0 pwl(0 0 {t_bias} 0 {t_bias+edge} {vdd} {t_off} {vdd} {t_off+edge} 0
+ {t_wake} 0 {t_wake+edge} {vdd})
rben ben_source ben 1k
vbenb benb_source 0 pwl(0 0 100n {vdd} {t_bias} {vdd} {t_bias+edge} 0 {t_off} 0 {t_off+edge} {vdd}
+ {t_wake} {vdd} {t_wake+edge} 0)
rbenb benb_source benb 1k

* HOLD AT COMMON MODE, HIGH IN SLEEP, OFF AND WAKE
vhcm hcm_source 0 pwl(0 0 {t_sleep} 0 {t_sleep+edge} {vdd} {t_run} {vdd} {t_run+edge} 0)
rhcm hcm_source hcm 1k
vhcmb hcmb_source 0 pwl(0 0 100n {vdd} {t_sleep} {vdd} {t_sleep+edge} 0 {t_run} 0 {t_run+edge} {vdd})
rhcmb hcmb_source hcmb 1k

* TRACKING PHASE
* Tracks continuously before SLEEP and pulses once a clock after the release. The two parts are
* sources in series.
vp3 p3_source p3_pulse pwl(0 0 100n {vdd} {t_sleep} {vdd} {t_sleep+edge} 0)
vp3p p3_pulse 0 pulse(0 {vdd} {t_run+t_p3} 1n 1n {period-t_p3-2n} {period})
rp3 p3_source p3 1k
vp3b p3b_source p3b_pulse pwl(0 0 {t_sleep} 0 {t_sleep+edge} {vdd})
vp3bp p3b_pulse 0 pulse(0 {-vdd} {t_run+t_p3} 1n 1n {period-t_p3-2n} {period})
rp3b p3b_source p3b 1k

* SOC REFERENCE CURRENT, 10 UA WITHIN 0.5 US OF THE REQUEST
iibias 0 ibias pwl(0 0 {t_bias} 0 {t_bias+0.4u} 10u {t_off} 10u {t_off+0.4u} 0
+ {t_wake} 0 {t_wake+0.4u} 10u)

* OTA OUTPUT, 1.42 V AT THE PEAK, THEN CODE 15 AND CODE 16
* The code changes after a P3 fall, so that hold still carries code 15.
vdacp vdacp_source 0 pwl(0 0 100n 1.5 {t_bias} 1.5 {t_bias+10n} 2.21 {t_off} 2.21 {t_off+10n} 1.5
+ {t_code+30n} 1.5 {t_code+40n} 1.555575)
rdacp vdacp_source vdacp 100
vdacn vdacn_source 0 pwl(0 0 100n 1.5 {t_bias} 1.5 {t_bias+10n} 0.79 {t_off} 0.79 {t_off+10n} 1.5
+ {t_code+30n} 1.5 {t_code+40n} 1.444425)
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

.tran 1n 22.8u 0 5n uic
.control
save v(outp) v(outn) v(holdp) v(holdn) v(p3)
run
let output = v(outp) - v(outn)
meas tran peak_v avg output from=4u to=5u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(outn) v(holdp) v(holdn) v(p3)
.endc
.end
