recsdac noise: .noise of the output stages and of the chopped OTA in its transfer phase

* With the followers' short nulling gates the operating point at ff_hot failed by every route that
* ngspice tries after a direct Newton solve; started by gmin stepping, it converges.
.option noopiter
* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vss vss 0 0
vcm vcm 0 1.5
vrefp vrefp 0 2.5
vrefn vrefn 0 0.5
iibias 0 ibias 10u
iibias_ota 0 ibias_ota 10u

* STATIC PHASES
* The chain is frozen in P2 with P3 high and code 15, the state in which the OTA drives the hold.
vben ben 0 {vdd}
vbenb benb 0 0
vhcm hcm 0 0
vhcmb hcmb 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vp3 p3 0 {vdd}
vp3b p3b 0 0
vch ch 0 {vdd}
vchb chb 0 0
vdh0 dh0 0 {vdd}
vdh1 dh1 0 {vdd}
vdh2 dh2 0 {vdd}
vdh3 dh3 0 {vdd}
vdh4 dh4 0 {vdd}
vdh5 dh5 0 {vdd}
vdh6 dh6 0 {vdd}
vdh7 dh7 0 {vdd}
vdh8 dh8 0 {vdd}
vdh9 dh9 0 {vdd}
vdh10 dh10 0 {vdd}
vdh11 dh11 0 {vdd}
vdh12 dh12 0 {vdd}
vdh13 dh13 0 {vdd}
vdh14 dh14 0 {vdd}
vdh15 dh15 0 0
vdh16 dh16 0 0
vdh17 dh17 0 0
vdh18 dh18 0 0
vdh19 dh19 0 0
vdh20 dh20 0 0
vdh21 dh21 0 0
vdh22 dh22 0 0
vdh23 dh23 0 0
vdh24 dh24 0 0
vdh25 dh25 0 0
vdh26 dh26 0 0
vdh27 dh27 0 0
vdh28 dh28 0 0
vdh29 dh29 0 0
vdhb0 dhb0 0 0
vdhb1 dhb1 0 0
vdhb2 dhb2 0 0
vdhb3 dhb3 0 0
vdhb4 dhb4 0 0
vdhb5 dhb5 0 0
vdhb6 dhb6 0 0
vdhb7 dhb7 0 0
vdhb8 dhb8 0 0
vdhb9 dhb9 0 0
vdhb10 dhb10 0 0
vdhb11 dhb11 0 0
vdhb12 dhb12 0 0
vdhb13 dhb13 0 0
vdhb14 dhb14 0 0
vdhb15 dhb15 0 {vdd}
vdhb16 dhb16 0 {vdd}
vdhb17 dhb17 0 {vdd}
vdhb18 dhb18 0 {vdd}
vdhb19 dhb19 0 {vdd}
vdhb20 dhb20 0 {vdd}
vdhb21 dhb21 0 {vdd}
vdhb22 dhb22 0 {vdd}
vdhb23 dhb23 0 {vdd}
vdhb24 dhb24 0 {vdd}
vdhb25 dhb25 0 {vdd}
vdhb26 dhb26 0 {vdd}
vdhb27 dhb27 0 {vdd}
vdhb28 dhb28 0 {vdd}
vdhb29 dhb29 0 {vdd}

* FOLLOWERS AND FILTER
xbias ibias ben benb ib_ota ib_fol1 ib_fol2 ib_flt1 ib_flt2 ib_dly1 ib_dly2 vdda vss bias
vin holdp vcm dc 0 ac 1
xhold holdp vcm folp foln folp foln vcm hcm hcmb ib_fol1 ib_fol2 ben benb vdda vss th
xfilter folp foln outp outn outp outn hcm hcmb ib_flt1 ib_flt2 ben benb vdda vss sk
rloadp outp 0 20k noisy=0
cloadp outp 0 5p
rloadn outn 0 20k noisy=0
cloadn outn 0 5p

* OTA IN TRANSFER
* Noiseless 1 Gohm across C2 only set the summing nodes' DC level. Above the band C2 shunts them,
* so the wide-band total carries no integrated leakage.
xbias_ota ibias_ota ben benb ib_ota_t ib_fol1_t ib_fol2_t ib_flt1_t ib_flt2_t ib_dly1_t ib_dly2_t vdda vss bias
xdac
+ dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dh9 dh10 dh11 dh12 dh13 dh14 dh15 dh16 dh17 dh18 dh19
+ dh20 dh21 dh22 dh23 dh24 dh25 dh26 dh27 dh28 dh29
+ dhb0 dhb1 dhb2 dhb3 dhb4 dhb5 dhb6 dhb7 dhb8 dhb9 dhb10 dhb11 dhb12 dhb13 dhb14 dhb15 dhb16
+ dhb17 dhb18 dhb19 dhb20 dhb21 dhb22 dhb23 dhb24 dhb25 dhb26 dhb27 dhb28 dhb29
+ p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm sump sumn vdacp vdacn vdda vss scdac
xcore sump sumn vdacp vdacn holdp_t holdn_t vcm p1 p1b p2 p2b p3 p3b ch chb ib_ota_t ben benb inp inn inp inn cmc cmc vdda vss core
xhold_t holdp_t holdn_t folp_t foln_t folp_t foln_t vcm hcm hcmb ib_fol1_t ib_fol2_t ben benb vdda vss th
rdcp sump vdacn 1g noisy=0
rdcn sumn vdacp 1g noisy=0
* The CMFB's control node holds only charge, so in DC it drifts to the clamp's leakage level. A
* servo behind a large inductor sets the level that the switched refresh reaches.
bservo servo 0 v = v(xcore.vbn) + (v(vdacp) + v(vdacn))/2 - v(vcm)
lservo servo cmc 1g
xfilter_t folp_t foln_t outp_t outn_t outp_t outn_t hcm hcmb ib_flt1_t ib_flt2_t ben benb vdda vss sk

.include spice/scdac.sp
.include spice/core.sp
.include spice/th.sp
.include spice/sk.sp

.control
noise v(outp,outn) vin dec 50 20 24k
setplot noise2
let output_stage_v2 = onoise_total^2
print output_stage_v2
noise v(holdp_t,holdn_t) vin dec 20 24k 10g
setplot noise4
let ota_wide_v2 = onoise_total^2
print ota_wide_v2
.endc
.end
