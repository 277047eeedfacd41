.subckt dac_unit dh dhb p1d p1db p2d p2db vrefp vrefn vcm topp topn vdda vss

* UNIT CAPACITORS
xcup topp botp cap_cmim w=20.4u l=20.4u ; 628 fF with the edge term
xcun topn botn cap_cmim w=20.4u l=20.4u ; matched to xcup

* SAMPLING ON P1D
* The P1D device is shared by both sides and the bit picks the plate, so the unit needs no gate logic.
xmsn low p1d vrefn vss sg13_hv_nmos w=4u l=0.45u ; 2.5 V of drive from VREFN
xmsp high p1db vrefp vdda sg13_hv_pmos w=8u l=0.4u ; 2.5 V of drive from VREFP
xmpn botp dh low vss sg13_hv_nmos w=4u l=0.45u ; P side to VREFN for a one, 0.8 to 1.4 kohm with xmsn
xmnn botn dhb low vss sg13_hv_nmos w=4u l=0.45u ; N side to VREFN for a zero
xmpp botp dh high vdda sg13_hv_pmos w=8u l=0.4u ; P side to VREFP for a zero, 1.7 to 2.3 kohm with xmsp, 1.5 ns with the unit
xmnp botn dhb high vdda sg13_hv_pmos w=8u l=0.4u ; N side to VREFP for a one

* TRANSFER ON P2D
xmcp botp p2d vcm vss sg13_hv_nmos w=4u l=0.45u ; 0.7 to 1.8 kohm, settles the plate in under 2 ns
xmcn botn p2d vcm vss sg13_hv_nmos w=4u l=0.45u ; matched to xmcp
.ends dac_unit
