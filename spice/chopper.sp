.subckt chopper sump sumn vdacp vdacn inp inn outp outn p1 p1b ch chb vdda vss

* INPUT CHOPPER
* Each switch drives an OTA gate of about 2.6 pF, so R_on (C_g + C_j) must stay under 0.24 ns
* at ss, 125 C and 3.0 V. These give 0.21 ns.
xisn sump ch inp vss sg13_hv_nmos w=90u l=0.45u ng=9 ; straight, 71 ohm with its PMOS at ss, 125 C and 3.0 V
xisp sump chb inp vdda sg13_hv_pmos w=90u l=0.4u ng=9 ; PMOS half, equal width
xitn sumn ch inn vss sg13_hv_nmos w=90u l=0.45u ng=9 ; mirror of xisn
xitp sumn chb inn vdda sg13_hv_pmos w=90u l=0.4u ng=9 ; mirror of xisp
xixn sump chb inn vss sg13_hv_nmos w=90u l=0.45u ng=9 ; crossed, equal to the straight pair
xixp sump ch inn vdda sg13_hv_pmos w=90u l=0.4u ng=9 ; crossed, equal to the straight pair
xiyn sumn chb inp vss sg13_hv_nmos w=90u l=0.45u ng=9 ; mirror of xixn
xiyp sumn ch inp vdda sg13_hv_pmos w=90u l=0.4u ng=9 ; mirror of xixp

* OUTPUT CHOPPER
xosn outp ch vdacp vss sg13_hv_nmos w=180u l=0.45u ng=18 ; straight, 35 ohm with its PMOS at ss, 125 C, in series with the C2 reset
xosp outp chb vdacp vdda sg13_hv_pmos w=180u l=0.4u ng=18 ; PMOS half for the upper swing
xotn outn ch vdacn vss sg13_hv_nmos w=180u l=0.45u ng=18 ; mirror of xosn
xotp outn chb vdacn vdda sg13_hv_pmos w=180u l=0.4u ng=18 ; mirror of xosp
xoxn outp chb vdacn vss sg13_hv_nmos w=180u l=0.45u ng=18 ; crossed, equal to the straight pair
xoxp outp ch vdacn vdda sg13_hv_pmos w=180u l=0.4u ng=18 ; crossed, equal to the straight pair
xoyn outn chb vdacp vss sg13_hv_nmos w=180u l=0.45u ng=18 ; mirror of xoxn
xoyp outn ch vdacp vdda sg13_hv_pmos w=180u l=0.4u ng=18 ; mirror of xoxp

* C2 RESET ON P1
* The reset closes the OTA's own input on its own output inside both choppers, so it shorts C2 in
* either chop state and its charge injection changes sign with the chop. C2 then discharges through
* an input switch, a reset switch and an output switch in series, so the last two are twice the
* old reset's size to keep the residue after a 40 ns P1 near 0.01 mV.
xrpn inp p1 outn vss sg13_hv_nmos w=160u l=0.45u ng=16 ; 33 ohm at ss, 125 C
xrpp inp p1b outn vdda sg13_hv_pmos w=320u l=0.4u ng=32 ; PMOS half keeps the drive at 3.0 V
xrnn inn p1 outp vss sg13_hv_nmos w=160u l=0.45u ng=16 ; mirror of xrpn
xrnp inn p1b outp vdda sg13_hv_pmos w=320u l=0.4u ng=32 ; mirror of xrpp
.ends chopper
