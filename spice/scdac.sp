.subckt scdac
+ dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dh9 dh10 dh11 dh12 dh13 dh14 dh15 dh16 dh17 dh18
+ dh19 dh20 dh21 dh22 dh23 dh24 dh25 dh26 dh27 dh28 dh29
+ dhb0 dhb1 dhb2 dhb3 dhb4 dhb5 dhb6 dhb7 dhb8 dhb9 dhb10 dhb11 dhb12 dhb13 dhb14 dhb15
+ dhb16 dhb17 dhb18 dhb19 dhb20 dhb21 dhb22 dhb23 dhb24 dhb25 dhb26 dhb27 dhb28 dhb29
+ p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm sump sumn vdacp vdacn vdda vss

* UNITS
xunit0 dh0 dhb0 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit1 dh1 dhb1 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit2 dh2 dhb2 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit3 dh3 dhb3 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit4 dh4 dhb4 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit5 dh5 dhb5 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit6 dh6 dhb6 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit7 dh7 dhb7 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit8 dh8 dhb8 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit9 dh9 dhb9 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit10 dh10 dhb10 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit11 dh11 dhb11 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit12 dh12 dhb12 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit13 dh13 dhb13 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit14 dh14 dhb14 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit15 dh15 dhb15 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit16 dh16 dhb16 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit17 dh17 dhb17 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit18 dh18 dhb18 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit19 dh19 dhb19 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit20 dh20 dhb20 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit21 dh21 dhb21 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit22 dh22 dhb22 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit23 dh23 dhb23 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit24 dh24 dhb24 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit25 dh25 dhb25 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit26 dh26 dhb26 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit27 dh27 dhb27 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit28 dh28 dhb28 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit
xunit29 dh29 dhb29 p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss dac_unit

* TOP PLATES TO VCM ON P1
xtvpn topp p1 vcm vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 50 ohm at ss, 125 C, settles the 19 pC kick of a full-scale code in P1
xtvpp topp p1b vcm vdda sg13_hv_pmos w=200u l=0.4u ng=20 ; PMOS half keeps the drive at 3.0 V
xtvnn topn p1 vcm vss sg13_hv_nmos w=100u l=0.45u ng=10 ; mirror of the P side
xtvnp topn p1b vcm vdda sg13_hv_pmos w=200u l=0.4u ng=20 ; mirror of the P side

* TOP PLATES TO THE SUMMING NODES ON P2
xtspn topp p2 sump vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 50 ohm in series with the array keeps the transfer loop phase
xtspp topp p2b sump vdda sg13_hv_pmos w=200u l=0.4u ng=20 ; PMOS half keeps the drive at 3.0 V
xtsnn topn p2 sumn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; mirror of the P side
xtsnp topn p2b sumn vdda sg13_hv_pmos w=200u l=0.4u ng=20 ; mirror of the P side

* INTEGRATING CAPACITORS
xc2p sump vdacn cap_cmim w=122.7u l=122.7u ; 22.6 pF, top plate on the summing node
xc2n sumn vdacp cap_cmim w=122.7u l=122.7u ; matched to xc2p

* WIRE LOADS
xctopp topp vss cparasitic c=1p ; top-plate bus across 30 units
xctopn topn vss cparasitic c=1p ; matched to xctopp
xcsump sump vss cparasitic c=100f ; short run to the input chopper
xcsumn sumn vss cparasitic c=100f ; matched to xcsump
xcdacp vdacp vss cparasitic c=300f ; output run to C2, the CMFB and the hold gate
xcdacn vdacn vss cparasitic c=300f ; matched to xcdacp
xcrefp vrefp vss cparasitic c=200f ; reference bus along 30 units
xcrefn vrefn vss cparasitic c=200f ; reference bus along 30 units
xcvcm vcm vss cparasitic c=200f ; common-mode bus along 30 units
.ends scdac
