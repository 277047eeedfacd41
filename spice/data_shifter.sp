.subckt data_shifter in en enb out outb vdda vddd vss

* INPUT GATING
* The input pull-down returns to the inverted enable, which clkgen shares among the data shifters.
xmna gate_n in enb vss sg13_hv_nmos w=0.6u l=0.45u ; light load, one hv gate
xmpa gate_n in vddd vddd sg13_hv_pmos w=0.6u l=0.4u ; light load, one hv gate
xmpd gate_n en vddd vddd sg13_hv_pmos w=0.6u l=0.4u ; holds gate_n high while disabled
xmni gate_p gate_n vss vss sg13_hv_nmos w=0.4u l=0.45u ; light load, one hv gate
xmpi gate_p gate_n vddd vddd sg13_hv_pmos w=0.8u l=0.4u ; light load, one hv gate

* CROSS-COUPLED LATCH
* The latch drives the unit's switch gates without output inverters, since a bit has about 70 ns
* to settle and its slower edge adds no time points.
xmnl outb gate_p vss vss sg13_hv_nmos w=2u l=0.45u ; must overpower the latch PMOS with 1.08 V of gate drive at -40 C
xmnr out gate_n vss vss sg13_hv_nmos w=2u l=0.45u ; must overpower the latch PMOS with 1.08 V of gate drive at -40 C
xmpl outb out vdda vdda sg13_hv_pmos w=0.3u l=1u ; long and narrow so the pull-down wins
xmpr out outb vdda vdda sg13_hv_pmos w=0.3u l=1u ; long and narrow so the pull-down wins
xcout out vss cparasitic c=2f ; latch wire
xcoutb outb vss cparasitic c=2f ; latch wire
.ends data_shifter
