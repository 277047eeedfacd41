.subckt chopper sump sumn vdacp vdacn inp inn outp outn p1 p1b ch chb vdda vss

* INPUT CHOPPER
* Each switch drives 4.6 pF of OTA gate, 0.64 pF of switch junctions and 0.45 pF of drawn wiring.
* With 40 ohm for the pair at ss, 125 C and 3.0 V, R_on (C_g + C_j) comes to 0.23 ns.
xisn sump ch inp vss sg13_hv_nmos w=160u l=0.45u ng=4 ; straight, 40 ohm with its PMOS at ss, 125 C and 3.0 V
xisp sump chb inp vdda sg13_hv_pmos w=160u l=0.4u ng=4 ; PMOS half, equal width
xitn sumn ch inn vss sg13_hv_nmos w=160u l=0.45u ng=4 ; mirror of xisn
xitp sumn chb inn vdda sg13_hv_pmos w=160u l=0.4u ng=4 ; mirror of xisp
xixn sump chb inn vss sg13_hv_nmos w=160u l=0.45u ng=4 ; crossed, equal to the straight pair
xixp sump ch inn vdda sg13_hv_pmos w=160u l=0.4u ng=4 ; crossed, equal to the straight pair
xiyn sumn chb inp vss sg13_hv_nmos w=160u l=0.45u ng=4 ; mirror of xixn
xiyp sumn ch inp vdda sg13_hv_pmos w=160u l=0.4u ng=4 ; mirror of xixp

* OUTPUT CHOPPER
xosn outp ch vdacp vss sg13_hv_nmos w=180u l=0.45u ng=4 ; straight, 35 ohm with its PMOS at ss, 125 C, in series with the C2 reset
xosp outp chb vdacp vdda sg13_hv_pmos w=180u l=0.4u ng=4 ; PMOS half for the upper swing
xotn outn ch vdacn vss sg13_hv_nmos w=180u l=0.45u ng=4 ; mirror of xosn
xotp outn chb vdacn vdda sg13_hv_pmos w=180u l=0.4u ng=4 ; mirror of xosp
xoxn outp chb vdacn vss sg13_hv_nmos w=180u l=0.45u ng=4 ; crossed, equal to the straight pair
xoxp outp ch vdacn vdda sg13_hv_pmos w=180u l=0.4u ng=4 ; crossed, equal to the straight pair
xoyn outn chb vdacp vss sg13_hv_nmos w=180u l=0.45u ng=4 ; mirror of xoxn
xoyp outn ch vdacp vdda sg13_hv_pmos w=180u l=0.4u ng=4 ; mirror of xoxp

* C2 RESET ON P1
* The reset closes the OTA's own input on its own output inside both choppers, so it shorts C2 in
* either chop state and its charge injection changes sign with the chop. C2 then discharges through
* an input switch, a reset switch and an output switch in series, so the last two are twice the
* old reset's size to keep the residue after a 40 ns P1 near 0.01 mV.
xrpn inp p1 outn vss sg13_hv_nmos w=160u l=0.45u ng=4 ; 33 ohm at ss, 125 C
xrpp inp p1b outn vdda sg13_hv_pmos w=320u l=0.4u ng=8 ; PMOS half keeps the drive at 3.0 V
xrnn inn p1 outp vss sg13_hv_nmos w=160u l=0.45u ng=4 ; mirror of xrpn
xrnp inn p1b outp vdda sg13_hv_pmos w=320u l=0.4u ng=8 ; mirror of xrpp
.ends chopper
