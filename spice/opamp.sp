.subckt opamp inp inn out ib en enb vdda vss tails=1 fold=1 miller=1 pairs=1 nulling_wn=3u nulling_wp=6u nulling_l=1u

* BIAS FROM THE IB SINK
xmb0 ib ib vdda vdda sg13_hv_pmos w=20u l=4u ; 10 uA reference diode, 0.3 V overdrive for headroom
xmb1 nbias ib vdda vdda sg13_hv_pmos w=20u l=4u ; one reference unit feeds the NMOS diode
xmb2 nbias nbias vss vss sg13_hv_nmos w=12u l=12u ; 10 uA NMOS reference unit, long to cut the flicker of its copies
xmb3 ncasc ib vdda vdda sg13_hv_pmos w=10u l=4u ; half unit, 5 uA
xmb4 ncasc ncasc vss vss sg13_hv_nmos w=1u l=8u ; weak diode sets the NMOS cascode one overdrive above the sources
xmb5 pcasc nbias vss vss sg13_hv_nmos w=6u l=12u ; half unit, 5 uA
xmb6 pcasc pcasc vdda vdda sg13_hv_pmos w=2u l=5u ; weak diode sets the PMOS cascode one overdrive below the mirror

* CLASS-AB REFERENCE STACKS
xmb7 pstack pstack vdda vdda sg13_hv_pmos w=3u l=0.5u ; replica of the output PMOS at 1/36 of its quiescent current
xmb8 pclass pclass pstack pstack sg13_hv_pmos w=10u l=1u ; replica of the PMOS class-AB device
xmb9 pclass nbias vss vss sg13_hv_nmos w=6u l=12u ; half unit, 5 uA
xmb10 nclass ib vdda vdda sg13_hv_pmos w=10u l=4u ; half unit, 5 uA
xmb11 nclass nclass nstack vss sg13_hv_nmos w=3u l=1u ; replica of the NMOS class-AB device
xmb12 nstack nstack vss vss sg13_hv_nmos w=1u l=0.5u ; replica of the output NMOS at 1/36 of its quiescent current

* INPUT PAIRS
xm0 ptail ib vdda vdda sg13_hv_pmos w={40u*tails} l=4u ; two units a step of tails, 20 uA each
xm1 nfold1 inn ptail ptail sg13_hv_pmos w={100u*pairs} l=4u ; 400 um2 times pairs, for the offset budget
xm2 nfold2 inp ptail ptail sg13_hv_pmos w={100u*pairs} l=4u ; matches xm1
xm3 ntail nbias vss vss sg13_hv_nmos w={24u*tails} l=12u ; two units a step of tails, 20 uA each
xm4 pfold1 inn ntail vss sg13_hv_nmos w={50u*pairs} l=8u ; 400 um2 times pairs, for the offset budget
xm5 pfold2 inp ntail vss sg13_hv_nmos w={50u*pairs} l=8u ; matches xm4

* SUMMING CIRCUIT
* With fold=2 the NMOS sources carry twice the PMOS tail, so neither branch cuts off while both
* pairs are fully steered and the slew current is the sum of both tails in either direction.
xm6 pfold1 mirror vdda vdda sg13_hv_pmos w={40u*tails*fold} l=4u ; half the NMOS tail plus the branch, saturated at 0.45 V with the PMOS pair off
xm7 pfold2 mirror vdda vdda sg13_hv_pmos w={40u*tails*fold} l=4u ; matches xm6
xm8 mirror pcasc pfold1 vdda sg13_hv_pmos w={20u*tails*(2*fold-1)} l=1u ; cascode, low saturation voltage leaves room for the output gate
xm9 pgate pcasc pfold2 vdda sg13_hv_pmos w={20u*tails*(2*fold-1)} l=1u ; cascode, low saturation voltage leaves room for the output gate
xm10 nfold1 nbias vss vss sg13_hv_nmos w={24u*tails*fold} l=12u ; fold times the PMOS tail, long to cut flicker
xm11 nfold2 nbias vss vss sg13_hv_nmos w={24u*tails*fold} l=12u ; matches xm10
xm12 bottom ncasc nfold1 vss sg13_hv_nmos w={4u*tails*(2*fold-1)} l=1u ; cascode, 10 uA a step of tails
xm13 ngate ncasc nfold2 vss sg13_hv_nmos w={4u*tails*(2*fold-1)} l=1u ; cascode, 10 uA a step of tails
xm14 mirror nclass bottom vss sg13_hv_nmos w={6u*tails*(2*fold-1)} l=1u ; floating source, twice the class-AB NMOS for the whole branch

* CLASS-AB CONTROL
xm15 ngate pclass pgate pgate sg13_hv_pmos w={10u*tails*(2*fold-1)} l=1u ; matches its replica xmb8
xm16 pgate nclass ngate vss sg13_hv_nmos w={3u*tails*(2*fold-1)} l=1u ; matches its replica xmb11

* OUTPUT STAGE
xm17 out pgate vdda vdda sg13_hv_pmos w=108u l=0.5u ng=12 ; 170 uA quiescent at a gate drive that leaves the cascode saturated
xm18 out ngate vss vss sg13_hv_nmos w=36u l=0.5u ng=4 ; 170 uA quiescent at a gate drive that leaves the cascode saturated
xc1 pgate zp cap_cmim w={40u*sqrt(miller)} l={40u*sqrt(miller)} ; 2.4 pF Miller at miller=1
xc2 ngate zn cap_cmim w={40u*sqrt(miller)} l={40u*sqrt(miller)} ; 2.4 pF Miller at miller=1

* NULLING GATES
* Transmission gates set the compensation zero instead of rhigh, because their resistance follows
* the output devices over the corners, where rhigh spreads by 2.5 to 1 and cost gain margin at ss_cold.
xrz1 zp vdda out vss sg13_hv_nmos w={nulling_wn} l={nulling_l}
xrz2 zp vss out vdda sg13_hv_pmos w={nulling_wp} l={nulling_l}
xrz3 zn vdda out vss sg13_hv_nmos w={nulling_wn} l={nulling_l}
xrz4 zn vss out vdda sg13_hv_pmos w={nulling_wp} l={nulling_l}

* ENABLE
xme0 ib en vdda vdda sg13_hv_pmos w=1u l=0.4u ; off-state clamp, no speed needed
xme1 pcasc en vdda vdda sg13_hv_pmos w=1u l=0.4u ; off-state clamp, no speed needed
xme2 mirror en vdda vdda sg13_hv_pmos w=1u l=0.4u ; off-state clamp, no speed needed
xme3 pgate en vdda vdda sg13_hv_pmos w=1u l=0.4u ; off-state clamp, no speed needed
xme4 pclass en vdda vdda sg13_hv_pmos w=1u l=0.4u ; off-state clamp, no speed needed
xme5 nbias enb vss vss sg13_hv_nmos w=1u l=0.45u ; off-state clamp, no speed needed
xme6 ncasc enb vss vss sg13_hv_nmos w=1u l=0.45u ; off-state clamp, no speed needed
xme7 ngate enb vss vss sg13_hv_nmos w=1u l=0.45u ; off-state clamp, no speed needed
xme8 nclass enb vss vss sg13_hv_nmos w=1u l=0.45u ; off-state clamp, no speed needed
xme9 out enb vss vss sg13_hv_nmos w=1u l=0.45u ; parks the output at VSS so the filter wakes from a known state

* WIRE LOADS
xw0 ptail vss cparasitic c=20f
xw1 ntail vss cparasitic c=20f
xw2 pfold2 vss cparasitic c=10f
xw3 nfold2 vss cparasitic c=10f
xw4 pgate vss cparasitic c=15f
xw5 ngate vss cparasitic c=15f
xw6 out vss cparasitic c=20f
.ends opamp
