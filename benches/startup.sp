recsdac startup: bias, OTA, CMFB, followers and filter from BIAS_REQ in WAKE, code 15

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vss vss 0 0
vrefp vrefp_source 0 2.5
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
vcm vcm_source 0 1.5
rcm vcm_source vcm 10

* BIAS REQUEST AT 0.2 US
* The phases take 1 ns edges, as the clock generator's drivers give them. With 0.3 ns edges a
* 1 ns step cap once ended in 'timestep too small' at 2.31 us at tt.
.param period=162.7604n edge=1n t_request=0.2u
vben ben_source 0 pwl(0 0 {t_request} 0 {t_request+edge} {vdd})
rben ben_source ben 1k
vbenb benb_source 0 pwl(0 {vdd} {t_request} {vdd} {t_request+edge} 0)
rbenb benb_source benb 1k

* SOC REFERENCE CURRENT
* The SoC's reference follows BIAS_REQ and reaches 10 uA within 0.5 us of it.
ebias_copy bias_copy 0 ben 0 1
rbias_filter bias_copy bias_filter 50k
cbias_filter bias_filter 0 2p
bibias 0 ibias_source i = 10u * min(max(v(bias_filter) / {vdd}, 0), 1)
vibias ibias_source ibias 0

* HOLD AT COMMON MODE, AS IN WAKE
vhcm hcm_source 0 {vdd}
rhcm hcm_source hcm 1k
vhcmb hcmb_source 0 0
rhcmb hcmb_source hcmb 1k

* PHASES
* P3 stays low while hold_cm is high. P1 from about 4.5 to 35 ns, P2 from 38.5 ns into the next clock.
vp1 p1 0 pulse({vdd} 0 35n {edge} {edge} {period-31.8n} {period})
vp1b p1b 0 pulse(0 {vdd} 35n {edge} {edge} {period-31.8n} {period})
vp1d p1d 0 pulse({vdd} 0 36.5n {edge} {edge} {period-32.3n} {period})
vp1db p1db 0 pulse(0 {vdd} 36.5n {edge} {edge} {period-32.3n} {period})
vp2 p2 0 pulse(0 {vdd} 38.5n {edge} {edge} {period-37.3n} {period})
vp2b p2b 0 pulse({vdd} 0 38.5n {edge} {edge} {period-37.3n} {period})
vp2d p2d 0 pulse(0 {vdd} 39.5n {edge} {edge} {period-37.3n} {period})
vp2db p2db 0 pulse({vdd} 0 39.5n {edge} {edge} {period-37.3n} {period})
vp3 p3 0 0
vp3b p3b 0 {vdd}
vch ch 0 pulse({vdd} 0 {period+5.5n} {edge} {edge} {period-edge} {2*period})
vchb chb 0 pulse(0 {vdd} {period+5.5n} {edge} {edge} {period-edge} {2*period})

* CODE 15
vhigh high 0 {vdd}
xdac
+ high high high high high high high high high high high high high high high
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ high high high high high high high high high high high high high high high
+ p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm sump sumn vdacp vdacn vdda vss scdac

* MACRO BLOCKS
xbias ibias ben benb ib_ota ib_fol1 ib_fol2 ib_flt1 ib_flt2 ib_dly1 ib_dly2 vdda vss bias
rdly1 ib_dly1 vdda 100k
rdly2 ib_dly2 vdda 100k
xcore sump sumn vdacp vdacn holdp holdn vcm p1 p1b p2 p2b p3 p3b ch chb ib_ota ben benb inp inn inp inn cmc cmc vdda vss core
xhold holdp holdn folp foln folp foln vcm hcm hcmb ib_fol1 ib_fol2 ben benb vdda vss th
xfilter folp foln outp outn outp outn hcm hcmb ib_flt1 ib_flt2 ben benb vdda vss sk
rloadp outp 0 20k
cloadp outp 0 5p
rloadn outn 0 20k
cloadn outn 0 5p

.include spice/scdac.sp
.include spice/core.sp
.include spice/th.sp
.include spice/sk.sp

.option klu
.tran 1n 5u 0 1n uic
.control
save vdacp vdacn folp foln xfilter.inp xfilter.inn vcm
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdacp) v(vdacn) v(folp) v(foln) v(xfilter.inp) v(xfilter.inn) v(vcm)
.endc
.end
