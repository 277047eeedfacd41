.subckt core sump sumn vdacp vdacn holdp holdn vcm p1 p1b p2 p2b p3 p3b ch chb ib_ota ben benb inp inn gatep gaten cmsense cmc vdda vss

* The OTA's inputs and control gates leave core apart from the chopper and the CMFB, and the
* parent joins each pair, so that a loop bench can break the reset, transfer and CM loops there.

* AMPLIFIER
xota gatep gaten outp outn cmc vbn ib_ota ben benb vdda vss ota

* CHOPPERS AND C2 RESET
xchop sump sumn vdacp vdacn inp inn outp outn p1 p1b ch chb vdda vss chopper

* COMMON-MODE FEEDBACK
xcmfb vdacp vdacn cmsense vbn vcm p1 p1b p2 p2b vdda vss cmfb

* HOLD GATES
xgatep vdacp holdp p3 p3b vdda vss th_switch
xgaten vdacn holdn p3 p3b vdda vss th_switch

* CROSSED COPIES OF THE HOLD GATES
* The drawn gate couples its DAC side to its hold side by about 8 fF of first metal, which moves
* the held node 2 mV when the DAC output resets during a hold. An always-off copy of each gate from
* the other side's DAC output makes that coupling common mode.
xfpn vdacn vss holdp vss sg13_hv_nmos w=40u l=0.45u ; copy of the gate's NMOS
xfpp vdacn vdda holdp vdda sg13_hv_pmos w=80u l=0.4u ng=2 ; copy of the gate's PMOS
xfnn vdacp vss holdn vss sg13_hv_nmos w=40u l=0.45u ; mirror of xfpn
xfnp vdacp vdda holdn vdda sg13_hv_pmos w=80u l=0.4u ng=2 ; mirror of xfpp

.ends core
