.subckt cmfb outp outn cmc vbn vcm p1 p1b p2 p2b vdda vss

* SENSE CAPACITORS
xcsp outp cmc cap_cmim w=18.2u l=18.2u ; 0.5 pF, keeps most of the output swing against the control-gate capacitance
xcsn outn cmc cap_cmim w=18.2u l=18.2u ; matched to xcsp

* REFRESH CAPACITORS
xcrp topp botp cap_cmim w=18.2u l=18.2u ; 0.5 pF, equal to the sense capacitor for a fast start
xcrn topn botn cap_cmim w=18.2u l=18.2u ; matched to xcrp

* ACROSS THE SENSE CAPACITORS ON P1
xsp1n topp p1 outp vss sg13_hv_nmos w=2u l=0.45u ; both devices, so the gate conducts near VCM at 3.0 V
xsp1p topp p1b outp vdda sg13_hv_pmos w=2u l=0.4u ; matched pair with xsp1n
xsn1n topn p1 outn vss sg13_hv_nmos w=2u l=0.45u ; mirror of the P side
xsn1p topn p1b outn vdda sg13_hv_pmos w=2u l=0.4u ; mirror of the P side
xsp1c botp p1 cmc vss sg13_hv_nmos w=1u l=0.45u ; control side sits near 0.9 V
xsn1c botn p1 cmc vss sg13_hv_nmos w=1u l=0.45u ; mirror of the P side

* CONTROL-SIDE COUPLING
* The P1 fall kicks the control side down through the switches' charge and about 4 fF of drawn
* coupling to P1, which left the held common mode 18 to 31 mV above VCM. A capacitor from P1B
* cancels it. MOS dummies on P1B did the same, but the loops deck then found no operating point at
* ff_hot.
xcc cmc p1b cap_cmim w=2.2u l=1.2u ; 4 fF, with 3 fF of its leads centres the held common mode at tt

* RECHARGED TO VCM AND VBN ON P2
xsp2n topp p2 vcm vss sg13_hv_nmos w=2u l=0.45u ; both devices, so the gate conducts at VCM at 3.0 V
xsp2p topp p2b vcm vdda sg13_hv_pmos w=2u l=0.4u ; matched pair with xsp2n
xsn2n topn p2 vcm vss sg13_hv_nmos w=2u l=0.45u ; mirror of the P side
xsn2p topn p2b vcm vdda sg13_hv_pmos w=2u l=0.4u ; mirror of the P side
xsp2c botp p2 vbn vss sg13_hv_nmos w=1u l=0.45u ; bias side sits near 0.9 V
xsn2c botn p2 vbn vss sg13_hv_nmos w=1u l=0.45u ; mirror of the P side

.ends cmfb
