.subckt sk folp foln outp outn hcm hcmb ib_flt1 ib_flt2 ben benb vdda vss

* P SECTION
xr1p folp midp vss rhigh w=4u l=57.5u ; 20 kOhm, 4 um wide for matching
xr2p midp inp vss rhigh w=4u l=57.5u ; 20 kOhm, 4 um wide for matching
xc1p midp outp cap_cmim w=115.4u l=115.4u ; 20 pF feedback, pole pair at 398 kHz
xc2p inp vss cap_cmim w=115.4u l=115.4u ; 20 pF to ground, Q of 0.5
xap inp outp outp ib_flt1 ben benb vdda vss opamp

* N SECTION
xr1n foln midn vss rhigh w=4u l=57.5u ; 20 kOhm, 4 um wide for matching
xr2n midn inn vss rhigh w=4u l=57.5u ; 20 kOhm, 4 um wide for matching
xc1n midn outn cap_cmim w=115.4u l=115.4u ; 20 pF feedback, pole pair at 398 kHz
xc2n inn vss cap_cmim w=115.4u l=115.4u ; 20 pF to ground, Q of 0.5
xan inn outn outn ib_flt2 ben benb vdda vss opamp

* POWER-DOWN PULL-DOWNS
xmdp outp benb vss vss sg13_hv_nmos w=2u l=0.45u ; holds the output at VSS against leakage only
xmdn outn benb vss vss sg13_hv_nmos w=2u l=0.45u ; holds the output at VSS against leakage only

* SECTION JOINS
* The op-amp outputs are too stiff for the output gate to even out the followers' unequal slew
* at wake-up, so the two sections are also joined at their resistive nodes, where 20 kOhm drives
* them, and the op-amps see the same input until the release.
xmjn outp hcm outn vss sg13_hv_nmos w=4u l=0.45u ; about 1 kOhm with the PMOS at mid supply
xmjp outp hcmb outn vdda sg13_hv_pmos w=8u l=0.4u ; about 1 kOhm with the NMOS at mid supply
xmjmn midp hcm midn vss sg13_hv_nmos w=2u l=0.45u ; well below 20 kOhm, small injection into 20 pF
xmjmp midp hcmb midn vdda sg13_hv_pmos w=4u l=0.4u ; well below 20 kOhm, small injection into 20 pF
xmjin inp hcm inn vss sg13_hv_nmos w=2u l=0.45u ; well below 20 kOhm, small injection into 20 pF
xmjip inp hcmb inn vdda sg13_hv_pmos w=4u l=0.4u ; well below 20 kOhm, small injection into 20 pF

* WIRE LOADS
xwp0 midp vss cparasitic c=30f
xwp1 inp vss cparasitic c=20f
xwp2 outp vss cparasitic c=50f
xwn0 midn vss cparasitic c=30f
xwn1 inn vss cparasitic c=20f
xwn2 outn vss cparasitic c=50f
.ends sk
