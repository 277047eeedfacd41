.subckt sk folp foln outp outn flt_outp flt_outn hcm hcmb ib_flt1 ib_flt2 ben benb vdda vss

* P SECTION
xr1p folp midp vss rhigh w=4u l=57.5u ; 20 kOhm, 4 um wide for matching
xr2p midp inp vss rhigh w=4u l=57.5u ; 20 kOhm, 4 um wide for matching
xc1p midp outp cap_cmim w=115.4u l=115.4u ; 20 pF feedback, pole pair at 398 kHz
xc2p inp vss cap_cmim w=115.4u l=115.4u ; 20 pF to ground, Q of 0.5
* The op-amp outputs are pins of their own, joined to outp and outn by the parent, so that the
* loops bench can break each section's whole feedback there.
xap inp outp flt_outp ib_flt1 ben benb vdda vss opamp pairs=3 miller=1.3 ; three times the pair width for about 0.3 mV offset sigma, and more Miller capacitance for its margin

* N SECTION
xr1n foln midn vss rhigh w=4u l=57.5u ; 20 kOhm, 4 um wide for matching
xr2n midn inn vss rhigh w=4u l=57.5u ; 20 kOhm, 4 um wide for matching
xc1n midn outn cap_cmim w=115.4u l=115.4u ; 20 pF feedback, pole pair at 398 kHz
xc2n inn vss cap_cmim w=115.4u l=115.4u ; 20 pF to ground, Q of 0.5
xan inn outn flt_outn ib_flt2 ben benb vdda vss opamp pairs=3 miller=1.3 ; matches xap

* POWER-DOWN PULL-DOWNS
xmdp outp benb vss vss sg13_hv_nmos w=2u l=0.45u ; holds the output at VSS against leakage only
xmdn outn benb vss vss sg13_hv_nmos w=2u l=0.45u ; holds the output at VSS against leakage only

* RELEASE RAMPS
* The output join must open first and slowly. Its current, the two op-amps' offset difference over
* 100 Ohm, becomes a step of that current times the open-loop output resistance if it stops at
* once, and with the inner joins still closed the step cannot reach the capacitors. The gates close
* at once through the small switches, because OFF may last only a few clocks.
xrgo hcm outgate vss rhigh w=1u l=735u ; 1 MOhm into 1 pF, the output join opens about 0.3 us after hold_cm
xcgo outgate vss cap_cmim w=25.8u l=25.8u
xmgo outgate hcmb vdda vdda sg13_hv_pmos w=1u l=0.4u
xrgob hcmb outgateb vss rhigh w=1u l=735u
xcgob outgateb vss cap_cmim w=25.8u l=25.8u
xmgob outgateb hcm vss vss sg13_hv_nmos w=1u l=0.45u
xrgi hcm innergate vss rhigh w=1u l=735u ; 1 MOhm into 3 pF, the inner joins and bypasses open about 0.6 us later
xcgi innergate vss cap_cmim w=44.7u l=44.7u
xmgi innergate hcmb vdda vdda sg13_hv_pmos w=1u l=0.4u
xrgib hcmb innergateb vss rhigh w=1u l=735u
xcgib innergateb vss cap_cmim w=44.7u l=44.7u
xmgib innergateb hcm vss vss sg13_hv_nmos w=1u l=0.45u

* SECTION JOINS
* The joins carry only the offset differences once the op-amps and followers drive. The output
* join evens out the op-amps' start, when neither drives yet, and the inner joins keep out the
* followers' unequal start, which the bypasses would otherwise pass within a microsecond.
xmjn outp outgate outn vss sg13_hv_nmos w=40u l=0.45u ; about 100 Ohm with the PMOS at mid supply
xmjp outp outgateb outn vdda sg13_hv_pmos w=80u l=0.4u ; about 100 Ohm with the NMOS at mid supply
xmjmn midp innergate midn vss sg13_hv_nmos w=40u l=0.45u ; far below the 7.5 kOhm of a bypassed resistor
xmjmp midp innergateb midn vdda sg13_hv_pmos w=80u l=0.4u
xmjin inp innergate inn vss sg13_hv_nmos w=40u l=0.45u ; far below the 7.5 kOhm of a bypassed resistor
xmjip inp innergateb inn vdda sg13_hv_pmos w=80u l=0.4u

* PRECHARGE THROUGH THE FOLLOWERS
* The followers, whose inputs sit at VCM while hold_cm is high, charge the filter instead of
* switches from VCM. Both resistors of each section are bypassed, so the poles move to about
* 1 MHz and the common mode settles within WAKE, while each op-amp only follows its own input
* and never fights a switch. At the release every node is already at its settled value. In OFF
* the followers are parked at VSS, so the bypasses carry no current there.
xrb1p folp bypass1p vss rhigh w=4u l=29.4u ; 10 kOhm, with the switch 7.5 kOhm across R1
xmb1pn bypass1p innergate midp vss sg13_hv_nmos w=2u l=0.45u
xmb1pp bypass1p innergateb midp vdda sg13_hv_pmos w=4u l=0.4u
xrb2p midp bypass2p vss rhigh w=4u l=29.4u ; 10 kOhm, with the switch 7.5 kOhm across R2
xmb2pn bypass2p innergate inp vss sg13_hv_nmos w=2u l=0.45u
xmb2pp bypass2p innergateb inp vdda sg13_hv_pmos w=4u l=0.4u
xrb1n foln bypass1n vss rhigh w=4u l=29.4u ; matches the P side
xmb1nn bypass1n innergate midn vss sg13_hv_nmos w=2u l=0.45u
xmb1np bypass1n innergateb midn vdda sg13_hv_pmos w=4u l=0.4u
xrb2n midn bypass2n vss rhigh w=4u l=29.4u ; matches the P side
xmb2nn bypass2n innergate inn vss sg13_hv_nmos w=2u l=0.45u
xmb2np bypass2n innergateb inn vdda sg13_hv_pmos w=4u l=0.4u

* WIRE LOADS
xwp0 midp vss cparasitic c=30f
xwp1 inp vss cparasitic c=20f
xwp2 outp vss cparasitic c=50f
xwn0 midn vss cparasitic c=30f
xwn1 inn vss cparasitic c=20f
xwn2 outn vss cparasitic c=50f
.ends sk
