.subckt ota inp inn outp outn cmc vbn ib ben benb vdda vss

* BIAS FROM IB
xmb1 ib ib vdda vdda sg13_hv_pmos w=16u l=1u ng=2 ; 20 uA reference diode, unit of the 1.2 mA tail
xmb2 vbn ib vdda vdda sg13_hv_pmos w=8u l=1u ; 10 uA into the NMOS reference
xmb3c vbn vbnc nref vss sg13_hv_nmos w=5u l=0.5u ; cascode copies the folding-node voltage onto the reference
xmb3 nref vbn vss vss sg13_hv_nmos w=2.5u l=1u ; 10 uA unit of the folding sinks
xmb7 vbnc ib vdda vdda sg13_hv_pmos w=8u l=1u ; 10 uA for the NMOS cascode bias
xmb8 vbnc vbnc ncbias vss sg13_hv_nmos w=5u l=0.5u ; replica of the folding cascode at its current density
xmb9 ncbias vbnc vss vss sg13_hv_nmos w=1.5u l=2u ; in triode, puts the folding nodes 0.08 to 0.1 V above the sink saturation
xmb4 vbpc vbn vss vss sg13_hv_nmos w=2.5u l=1u ; 10 uA for the PMOS cascode bias
xmb5 vbpc vbpc pcbias vdda sg13_hv_pmos w=5u l=0.5u ; replica of the load cascode at its current density
xmb6 pcbias vbpc vdda vdda sg13_hv_pmos w=2.5u l=1u ; in triode, leaves 0.24 to 0.32 V across the loads
xmb10 lref vbn vss vss sg13_hv_nmos w=2.5u l=1u ; 10 uA for the load reference
xmb10c vbpl vbnc lref vss sg13_hv_nmos w=5u l=0.5u ; cascode keeps the sink at the reference drain voltage
xmb11 vbpl vbpc pref vdda sg13_hv_pmos w=5u l=0.5u ; cascode copies the load-source voltage onto the reference
xmb12 pref vbpl vdda vdda sg13_hv_pmos w=8u l=1u ; 10 uA unit of the 0.6 mA loads

* INPUT PAIR AND TAIL
xm0 tail ib vdda vdda sg13_hv_pmos w=960u l=1u ng=20 ; 1.2 mA, 60 units, 0.2 V saturation against 0.7 V available at 3.0 V
xm1 foldn inp tail tail sg13_hv_pmos w=3600u l=0.4u ng=48 ; 1440 um2, the gm that settles C3's full-scale step to 0.07 % at ss, 125 C without more current
xm2 foldp inn tail tail sg13_hv_pmos w=3600u l=0.4u ng=48 ; matched to xm1

* FOLDING SINKS
xm3 foldn vbn vss vss sg13_hv_nmos w=225u l=1u ng=90 ; 0.9 mA fixed part, 90 units of the reference's finger
xm4 foldp vbn vss vss sg13_hv_nmos w=225u l=1u ng=90 ; matched to xm3
xm3c foldn cmc vss vss sg13_hv_nmos w=75u l=1u ng=30 ; 0.3 mA common-mode part, 30 units, so cmc sits at vbn
xm4c foldp cmc vss vss sg13_hv_nmos w=75u l=1u ng=30 ; matched to xm3c

* CASCODES
xm5 outn vbnc foldn vss sg13_hv_nmos w=300u l=0.5u ng=6 ; 0.6 mA, wide for 0.2 V saturation at the 0.666 V output low
xm6 outp vbnc foldp vss sg13_hv_nmos w=300u l=0.5u ng=6 ; matched to xm5
xm7 outn vbpc loadn vdda sg13_hv_pmos w=300u l=0.5u ng=6 ; 0.6 mA, 0.25 V saturation keeps 2.334 V in reach at 3.0 V
xm8 outp vbpc loadp vdda sg13_hv_pmos w=300u l=0.5u ng=6 ; matched to xm7
xm9 loadn vbpl vdda vdda sg13_hv_pmos w=480u l=1u ng=10 ; 0.6 mA, 60 units
xm10 loadp vbpl vdda vdda sg13_hv_pmos w=480u l=1u ng=10 ; matched to xm9

* POWER-DOWN CLAMPS
xmoff1 ib ben vdda vdda sg13_hv_pmos w=2u l=0.4u ; parks the PMOS gates at VDDA
xmoff1l vbpl ben vdda vdda sg13_hv_pmos w=1u l=0.4u ; parks the load gates
xmoff2 vbpc ben vdda vdda sg13_hv_pmos w=1u l=0.4u ; parks the PMOS cascode gates
xmoff3 vbn benb vss vss sg13_hv_nmos w=1u l=0.45u ; parks the NMOS gates at VSS
xmoff4 vbnc benb vss vss sg13_hv_nmos w=1u l=0.45u ; parks the NMOS cascode gates
xmoff5 cmc benb vss vss sg13_hv_nmos w=1u l=0.45u ; parks the common-mode control
xmoff6 outp benb vss vss sg13_hv_nmos w=1u l=0.45u ; defined output while off
xmoff7 outn benb vss vss sg13_hv_nmos w=1u l=0.45u ; defined output while off

.ends ota
