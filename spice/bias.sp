.subckt bias ibias ben benb ib_ota ib_fol1 ib_fol2 ib_flt1 ib_flt2 ib_dly1 ib_dly2 vdda vss

* REFERENCE DIODE
xmdiode ibias ibias vss vss sg13_hv_nmos w=20u l=4u ng=2 ; two 10x4 um units, long to keep output conductance and mismatch low

* GATE SWITCH AND CLAMP
xmpass ibias ben mirror vss sg13_hv_nmos w=2u l=0.45u ; passes ~0.8 V with 2 V of gate drive
xmclamp mirror benb vss vss sg13_hv_nmos w=1u l=0.45u ; only holds the gate bus, no current
* Ground the input too in power-down, because a diode without current leaves it floating at -40 C.
xmground ibias benb vss vss sg13_hv_nmos w=1u l=0.45u ; only holds the pin, IBIAS is off
xcmirror mirror vss cparasitic c=20f ; gate bus wire

* MIRROR OUTPUTS
xmota ib_ota mirror vss vss sg13_hv_nmos w=40u l=4u ng=4 ; 20 uA, four units
xmfol1 ib_fol1 mirror vss vss sg13_hv_nmos w=20u l=4u ng=2 ; 10 uA, two units
xmfol2 ib_fol2 mirror vss vss sg13_hv_nmos w=20u l=4u ng=2 ; 10 uA, two units
xmflt1 ib_flt1 mirror vss vss sg13_hv_nmos w=20u l=4u ng=2 ; 10 uA, two units
xmflt2 ib_flt2 mirror vss vss sg13_hv_nmos w=20u l=4u ng=2 ; 10 uA, two units
xmdly1 ib_dly1 mirror vss vss sg13_hv_nmos w=20u l=4u ng=2 ; 10 uA, two units
xmdly2 ib_dly2 mirror vss vss sg13_hv_nmos w=20u l=4u ng=2 ; 10 uA, two units
.ends bias
