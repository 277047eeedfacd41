.subckt level_shifter in en out outb vdda vddd vss

* INPUT GATING
* The input pull-down returns to the inverted enable instead of a series device, so no node floats in power-down.
xmne enb en vss vss sg13_hv_nmos w=0.6u l=0.45u ; sinks the input pull-down, thick oxide because lv leaks ~20 nA a gate at ff 125 C
xmpe enb en vddd vddd sg13_hv_pmos w=1.2u l=0.4u ; lifts the pull-down return while disabled
xmna gate_n in enb vss sg13_hv_nmos w=0.6u l=0.45u ; light load, one hv gate
xmpa gate_n in vddd vddd sg13_hv_pmos w=0.6u l=0.4u ; light load, one hv gate
xmpd gate_n en vddd vddd sg13_hv_pmos w=0.6u l=0.4u ; holds gate_n high while disabled
xmni gate_p gate_n vss vss sg13_hv_nmos w=0.4u l=0.45u ; light load, one hv gate
xmpi gate_p gate_n vddd vddd sg13_hv_pmos w=0.8u l=0.4u ; light load, one hv gate

* CROSS-COUPLED LATCH
xmnl left gate_p vss vss sg13_hv_nmos w=2u l=0.45u ; must overpower the latch PMOS with 1.08 V of gate drive at -40 C
xmnr right gate_n vss vss sg13_hv_nmos w=2u l=0.45u ; must overpower the latch PMOS with 1.08 V of gate drive at -40 C
xmpl left right vdda vdda sg13_hv_pmos w=0.3u l=1u ; long and narrow so the pull-down wins
xmpr right left vdda vdda sg13_hv_pmos w=0.3u l=1u ; long and narrow so the pull-down wins
xcleft left vss cparasitic c=2f ; latch wire
xcright right vss cparasitic c=2f ; latch wire

* OUTPUT INVERTERS
xmno out left vss vss sg13_hv_nmos w=0.6u l=0.45u ; 50 fF in about 0.5 ns
xmpo out left vdda vdda sg13_hv_pmos w=1.2u l=0.4u ; 50 fF in about 0.5 ns
xmnob outb right vss vss sg13_hv_nmos w=0.6u l=0.45u ; 50 fF in about 0.5 ns
xmpob outb right vdda vdda sg13_hv_pmos w=1.2u l=0.4u ; 50 fF in about 0.5 ns
.ends level_shifter
