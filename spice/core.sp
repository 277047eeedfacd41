.subckt core sump sumn vdacp vdacn holdp holdn vcm p1 p1b p2 p2b p3 p3b ib_ota ben benb vdda vss

* AMPLIFIER
xota sump sumn vdacp vdacn cmc vbn ib_ota ben benb vdda vss ota

* COMMON-MODE FEEDBACK
xcmfb vdacp vdacn cmc vbn vcm p1 p1b p2 p2b vdda vss cmfb

* HOLD GATES
xgatep vdacp holdp p3 p3b vdda vss th_switch
xgaten vdacn holdn p3 p3b vdda vss th_switch
.ends core
