.subckt recsdac vdda vddd vss vrefp vrefn vcm ibias clk
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29
+ bias_en clk_en hold_cm outp outn

* BIAS
xbias ibias ben benb ib_ota ib_fol1 ib_fol2 ib_flt1 ib_flt2 ib_dly1 ib_dly2 vdda vss bias

* CLOCKS AND LEVEL SHIFTERS
xclock clk clk_en bias_en hold_cm vdda vddd vss
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29
+ ib_dly1 ib_dly2 vcm p1 p1b p1d p1db p2 p2b p2d p2db p3 p3b ben benb hcm hcmb
+ dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dh9 dh10 dh11 dh12 dh13 dh14 dh15 dh16 dh17 dh18 dh19
+ dh20 dh21 dh22 dh23 dh24 dh25 dh26 dh27 dh28 dh29
+ dhb0 dhb1 dhb2 dhb3 dhb4 dhb5 dhb6 dhb7 dhb8 dhb9 dhb10 dhb11 dhb12 dhb13 dhb14 dhb15
+ dhb16 dhb17 dhb18 dhb19 dhb20 dhb21 dhb22 dhb23 dhb24 dhb25 dhb26 dhb27 dhb28 dhb29
+ ch chb clkgen

* SC-DAC
xdac
+ dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dh9 dh10 dh11 dh12 dh13 dh14 dh15 dh16 dh17 dh18 dh19
+ dh20 dh21 dh22 dh23 dh24 dh25 dh26 dh27 dh28 dh29
+ dhb0 dhb1 dhb2 dhb3 dhb4 dhb5 dhb6 dhb7 dhb8 dhb9 dhb10 dhb11 dhb12 dhb13 dhb14 dhb15
+ dhb16 dhb17 dhb18 dhb19 dhb20 dhb21 dhb22 dhb23 dhb24 dhb25 dhb26 dhb27 dhb28 dhb29
+ p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm sump sumn vdacp vdacn vdda vss scdac

* OTA, CHOPPER, CMFB AND HOLD GATES
xcore sump sumn vdacp vdacn holdp holdn vcm p1 p1b p2 p2b p3 p3b ch chb ib_ota ben benb inp inn inp inn cmc cmc vdda vss core

* HOLD CAPACITORS AND FOLLOWERS
xhold holdp holdn folp foln folp foln vcm hcm hcmb ib_fol1 ib_fol2 ben benb vdda vss th

* FILTER
xfilter folp foln outp outn outp outn hcm hcmb ib_flt1 ib_flt2 ben benb vdda vss sk
.ends recsdac
