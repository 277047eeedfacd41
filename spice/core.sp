.subckt core sump sumn vdacp vdacn holdp holdn vcm p1 p1b p2 p2b p3 p3b ch chb ib_ota ben benb vdda vss

* AMPLIFIER
xota inp inn outp outn cmc vbn ib_ota ben benb vdda vss ota

* CHOPPERS AND C2 RESET
xchop sump sumn vdacp vdacn inp inn outp outn p1 p1b ch chb vdda vss chopper

* COMMON-MODE FEEDBACK
xcmfb vdacp vdacn cmc vbn vcm p1 p1b p2 p2b vdda vss cmfb

* HOLD GATES
xgatep vdacp holdp p3 p3b vdda vss th_switch
xgaten vdacn holdn p3 p3b vdda vss th_switch

* WIRE LOADS
xcinp inp vss cparasitic c=50f ; chopper to the input pair
xcinn inn vss cparasitic c=50f ; matched to xcinp
xcoutp outp vss cparasitic c=50f ; cascodes to the output chopper
xcoutn outn vss cparasitic c=50f ; matched to xcoutp
xcch ch vss cparasitic c=50f ; chop phase along the switch rows
xcchb chb vss cparasitic c=50f ; matched to xcch
.ends core
