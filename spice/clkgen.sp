* VDDA GATES
.subckt clkgen_inv a y vdda vss wn=1u wp=2.5u nlength=0.45u plength=0.4u
xmn y a vss vss sg13_hv_nmos w={wn} l={nlength} ; size set per instance
xmp y a vdda vdda sg13_hv_pmos w={wp} l={plength} ; size set per instance
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdda vss wn=1.6u wp=2u
xmna y a mid vss sg13_hv_nmos w={wn} l=0.45u ; stack of two
xmnb mid b vss vss sg13_hv_nmos w={wn} l=0.45u ; stack of two
xmpa y a vdda vdda sg13_hv_pmos w={wp} l=0.4u ; balances the stacked pull-down
xmpb y b vdda vdda sg13_hv_pmos w={wp} l=0.4u ; balances the stacked pull-down
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdda vss
xmna y a mid1 vss sg13_hv_nmos w=2.4u l=0.45u ; stack of three, drives the P3 drivers
xmnb mid1 b mid2 vss sg13_hv_nmos w=2.4u l=0.45u ; stack of three
xmnc mid2 c vss vss sg13_hv_nmos w=2.4u l=0.45u ; stack of three
xmpa y a vdda vdda sg13_hv_pmos w=2u l=0.4u ; balances the stacked pull-down
xmpb y b vdda vdda sg13_hv_pmos w=2u l=0.4u ; balances the stacked pull-down
xmpc y c vdda vdda sg13_hv_pmos w=2u l=0.4u ; balances the stacked pull-down
.ends clkgen_nand3

* y is low while a and b are both high or c is high.
.subckt clkgen_aoi21 a b c y vdda vss
xmna y a mid vss sg13_hv_nmos w=1u l=1.2u ; long, sets the P1D to P2 gap
xmnb mid b vss vss sg13_hv_nmos w=1u l=1.2u ; long, sets the P1D to P2 gap
xmnc y c vss vss sg13_hv_nmos w=1u l=0.45u ; only holds P2 while P3 is high
xmpa up a vdda vdda sg13_hv_pmos w=3u l=0.4u
xmpb up b vdda vdda sg13_hv_pmos w=3u l=0.4u
xmpc y c up vdda sg13_hv_pmos w=1.5u l=0.8u ; slowed, sets the P3 to P2 gap
.ends clkgen_aoi21

* y falls once the ramp passes VCM, so the delays hold still over VDDA and the inverter trip points.
.subckt clkgen_cmp ramp vcm bias y vdda vss benb
xmtail tail bias vdda vdda sg13_hv_pmos w=8u l=4u ; 10 uA, matches the reference diode
xmramp da ramp tail vdda sg13_hv_pmos w=4u l=1u ; near weak inversion, steers within about 0.1 V
xmvcm out vcm tail vdda sg13_hv_pmos w=4u l=1u ; near weak inversion, steers within about 0.1 V
xmdiode da da vss vss sg13_hv_nmos w=2u l=2u ; long for mirror accuracy
xmmirror out da vss vss sg13_hv_nmos w=2u l=2u ; long for mirror accuracy
xmpark out benb vss vss sg13_hv_nmos w=0.4u l=0.45u ; holds the stage off in power-down
xmdown y out vss vss sg13_hv_nmos w=1u l=0.45u ; overpowers the pull-up once out nears a threshold
xmup y vss vdda vdda sg13_hv_pmos w=0.4u l=8u ; weak, refills y after the ramp reset
.ends clkgen_cmp

.subckt clkgen clk clk_en bias_en hold_cm vdda vddd vss d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 ib_dly1 ib_dly2 vcm
+ p1 p1b p1d p1db p2 p2b p2d p2db p3 p3b ben benb hcm hcmb
+ dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dh9 dh10 dh11 dh12 dh13 dh14 dh15 dh16 dh17 dh18 dh19 dh20 dh21 dh22 dh23 dh24 dh25 dh26 dh27 dh28 dh29
+ dhb0 dhb1 dhb2 dhb3 dhb4 dhb5 dhb6 dhb7 dhb8 dhb9 dhb10 dhb11 dhb12 dhb13 dhb14 dhb15 dhb16 dhb17 dhb18 dhb19 dhb20 dhb21 dhb22 dhb23 dhb24 dhb25 dhb26 dhb27 dhb28 dhb29
+ ch chb

* CLOCK INPUT
* The clock is inverted before its shifter so that a disabled shifter parks the internal clock high.
xmclkn clkn clk vss vss sg13_hv_nmos w=0.6u l=0.45u ; one shifter input, thick oxide for leakage
xmclkp clkn clk vddd vddd sg13_hv_pmos w=1.2u l=0.4u ; one shifter input, thick oxide for leakage
xlsclk clkn clk_en ckb ck vdda vddd vss level_shifter
xlscen clk_en vddd cen cenb vdda vddd vss level_shifter
xcck ck vss cparasitic c=10f

* SEQUENCER CONTROLS
xlsben bias_en vddd benx benbx vdda vddd vss level_shifter
xben benbx ben vdda vss clkgen_inv wn=2u wp=5u ; bias and enable gates across the macro
xbenb benx benb vdda vss clkgen_inv wn=2u wp=5u ; bias and enable gates across the macro
xlshcm hold_cm vddd hcmx hcmbx vdda vddd vss level_shifter
xhcm hcmbx hcm vdda vss clkgen_inv wn=2u wp=5u ; hold and output-short switches
xhcmb hcmx hcmb vdda vss clkgen_inv wn=2u wp=5u ; hold and output-short switches

* DATA SHIFTERS
* The 30 data shifters share one enable inverter, which leaves 58 devices out of every chain run.
xmdne denb clk_en vss vss sg13_hv_nmos w=6u l=0.45u ; sinks the input pull-downs of 30 shifters at once, thick oxide for leakage
xmdpe denb clk_en vddd vddd sg13_hv_pmos w=2.4u l=0.4u ; lifts the pull-down return while disabled
xlsd0 d0 clk_en denb dh0 dhb0 vdda vddd vss data_shifter
xlsd1 d1 clk_en denb dh1 dhb1 vdda vddd vss data_shifter
xlsd2 d2 clk_en denb dh2 dhb2 vdda vddd vss data_shifter
xlsd3 d3 clk_en denb dh3 dhb3 vdda vddd vss data_shifter
xlsd4 d4 clk_en denb dh4 dhb4 vdda vddd vss data_shifter
xlsd5 d5 clk_en denb dh5 dhb5 vdda vddd vss data_shifter
xlsd6 d6 clk_en denb dh6 dhb6 vdda vddd vss data_shifter
xlsd7 d7 clk_en denb dh7 dhb7 vdda vddd vss data_shifter
xlsd8 d8 clk_en denb dh8 dhb8 vdda vddd vss data_shifter
xlsd9 d9 clk_en denb dh9 dhb9 vdda vddd vss data_shifter
xlsd10 d10 clk_en denb dh10 dhb10 vdda vddd vss data_shifter
xlsd11 d11 clk_en denb dh11 dhb11 vdda vddd vss data_shifter
xlsd12 d12 clk_en denb dh12 dhb12 vdda vddd vss data_shifter
xlsd13 d13 clk_en denb dh13 dhb13 vdda vddd vss data_shifter
xlsd14 d14 clk_en denb dh14 dhb14 vdda vddd vss data_shifter
xlsd15 d15 clk_en denb dh15 dhb15 vdda vddd vss data_shifter
xlsd16 d16 clk_en denb dh16 dhb16 vdda vddd vss data_shifter
xlsd17 d17 clk_en denb dh17 dhb17 vdda vddd vss data_shifter
xlsd18 d18 clk_en denb dh18 dhb18 vdda vddd vss data_shifter
xlsd19 d19 clk_en denb dh19 dhb19 vdda vddd vss data_shifter
xlsd20 d20 clk_en denb dh20 dhb20 vdda vddd vss data_shifter
xlsd21 d21 clk_en denb dh21 dhb21 vdda vddd vss data_shifter
xlsd22 d22 clk_en denb dh22 dhb22 vdda vddd vss data_shifter
xlsd23 d23 clk_en denb dh23 dhb23 vdda vddd vss data_shifter
xlsd24 d24 clk_en denb dh24 dhb24 vdda vddd vss data_shifter
xlsd25 d25 clk_en denb dh25 dhb25 vdda vddd vss data_shifter
xlsd26 d26 clk_en denb dh26 dhb26 vdda vddd vss data_shifter
xlsd27 d27 clk_en denb dh27 dhb27 vdda vddd vss data_shifter
xlsd28 d28 clk_en denb dh28 dhb28 vdda vddd vss data_shifter
xlsd29 d29 clk_en denb dh29 dhb29 vdda vddd vss data_shifter

* P1 DELAY
* The ramp charges only while P2 is low, so the P3 and P2 fall times do not shorten P1.
* Both ramp capacitors are PMOS gates held in inversion against VDDA rather than MIM, because
* the gate oxide moves by 4 % over the corners and the MIM by 10 %.
xmref1 ib_dly1 ib_dly1 vdda vdda sg13_hv_pmos w=8u l=4u ; long for mirror accuracy at 10 uA
xmoff1 ib_dly1 ben vdda vdda sg13_hv_pmos w=0.4u l=0.4u ; only parks the mirror gate at VDDA in power-down
xmsw1 src1 p2 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 10 uA at a few mV
xmsrc1 ramp1 ib_dly1 src1 vdda sg13_hv_pmos w=8u l=4u ; matches the reference diode
* The reset follows ck through its own inverter rather than the shifter's ckb, which leads ck by
* up to a nanosecond at CLK falling and would pulse ab low while P2 is high.
xckn ck ckn vdda vss clkgen_inv wn=0.6u wp=1.5u ; one gate load
xmrst1 ramp1 ckn vss vss sg13_hv_nmos w=1u l=0.45u ; empties the ramp within the low half of CLK
xmpark1 ramp1 cenb vss vss sg13_hv_nmos w=0.6u l=0.45u ; holds the ramp empty while the clock is gated
xcr1 vdda ramp1 vdda vdda sg13_hv_pmos w=7.4u l=4u ; 130 fF, with ~45 fF of gates and junctions 10 uA reaches VCM in ~26 ns
xcwr1 ramp1 vss cparasitic c=5f
xtrip1 ramp1 vcm ib_dly1 t1b vdda vss benb clkgen_cmp
xab ck t1b ab vdda vss clkgen_nand2 ; low from CLK rising until the trip

* P3 DELAY
xmref2 ib_dly2 ib_dly2 vdda vdda sg13_hv_pmos w=8u l=4u ; long for mirror accuracy at 10 uA
xmoff2 ib_dly2 ben vdda vdda sg13_hv_pmos w=0.4u l=0.4u ; only parks the mirror gate at VDDA in power-down
* The current runs into the reset switch while P2 is low.
xmsrc2 ramp2 ib_dly2 vdda vdda sg13_hv_pmos w=8u l=4u ; matches the reference diode
xmrst2 ramp2 p2b vss vss sg13_hv_nmos w=1u l=0.45u ; empties the ramp and holds it within ~50 mV of VSS against 10 uA
xcr2 vdda ramp2 vdda vdda sg13_hv_pmos w=14.7u l=4u ; 260 fF, with ~15 fF of gates and junctions 10 uA reaches VCM in ~41 ns
xcwr2 ramp2 vss cparasitic c=5f
xtrip2 ramp2 vcm ib_dly2 t2b vdda vss benb clkgen_cmp
xt2 t2b trip2 vdda vss clkgen_inv wn=1u wp=2.5u ; one gate load

* PHASE LOGIC
* Each phase is one gate and one driver from the phases it waits for, with no delay chains.
* P1 may overlap the end of P2D, since both then tie the unit's plates to VCM.
xq1 t1b p2b q1 vdda vss clkgen_nand2 wn=6u wp=6u ; P1 from the end of P2 to the trip
* P2 waits for P1D itself through p1dn, since P1DB leads P1D when the NMOS is slow and the PMOS fast.
xp1dn p1d p1dn vdda vss clkgen_inv wn=2u wp=0.6u plength=1u ; trips near 1 V, adds to the P1D to P2 gap
xq2 ab p1dn p3 q2 vdda vss clkgen_aoi21 ; P2 from the end of P1D to the end of P3
xq3 trip2 ab hcmb q3 vdda vss clkgen_nand3 ; P3 from the trip to CLK rising, never with hold_cm
xcq1 q1 vss cparasitic c=5f
xcq2 q2 vss cparasitic c=5f
xcq3 q3 vss cparasitic c=5f

* P1 DRIVERS
xp1 q1 p1 vdda vss clkgen_inv wn=16u wp=40u ; 2 pF in under 2 ns at 3.0 V
xq1b q1 q1b vdda vss clkgen_inv wn=3u wp=7.5u ; taper of five
xp1b q1b p1b vdda vss clkgen_inv wn=16u wp=40u ; 2 pF in under 2 ns at 3.0 V

* P1D DRIVERS
* P1D follows the later P1B, and its weak pull-down keeps it at least 1 ns behind P1.
xp1d p1b p1d vdda vss clkgen_inv wn=5u wp=30u nlength=0.9u ; 1.5 pF, falls in ~3 ns
xp1db p1 p1db vdda vss clkgen_inv wn=12u wp=30u ; 1.5 pF in under 2 ns at 3.0 V

* P2 DRIVERS
xp2 q2 p2 vdda vss clkgen_inv wn=8u wp=20u ; 1 pF in under 2 ns at 3.0 V
xq2b q2 q2b vdda vss clkgen_inv wn=2u wp=5u ; taper of four
xp2b q2b p2b vdda vss clkgen_inv wn=8u wp=20u ; 1 pF in under 2 ns at 3.0 V

* P2D DRIVERS
xp2d p2b p2d vdda vss clkgen_inv wn=12u wp=30u ; 1.5 pF in under 2 ns at 3.0 V
xp2db p2 p2db vdda vss clkgen_inv wn=12u wp=30u ; 1.5 pF in under 2 ns at 3.0 V

* P3 DRIVERS
xp3 q3 p3 vdda vss clkgen_inv wn=3u wp=7.5u ; 0.2 pF in well under 2 ns
xq3b q3 q3b vdda vss clkgen_inv wn=0.8u wp=2u ; taper of four
xp3b q3b p3b vdda vss clkgen_inv wn=3u wp=7.5u ; 0.2 pF in well under 2 ns

* CHOP TOGGLE
* A latch open during P2 takes ch, and the chop latch below takes its inverse during P1, so
* the chop phase changes once a clock just after P1 rises. ben low empties t, which parks ch high.
xmtset t chb tn vss sg13_hv_nmos w=2u l=0.45u ; overpowers the cross-coupled pull-up
xmtsetp tn p2 vss vss sg13_hv_nmos w=2u l=0.45u
xmtbset tb ch tbn vss sg13_hv_nmos w=2u l=0.45u ; overpowers the cross-coupled pull-up
xmtbsetp tbn p2 vss vss sg13_hv_nmos w=2u l=0.45u
xmtup t tb vdda vdda sg13_hv_pmos w=0.6u l=0.8u ; weak, the set stacks win
xmtbup tb t vdda vdda sg13_hv_pmos w=0.6u l=0.8u ; weak, the set stacks win
xmtkeep t tb vss vss sg13_hv_nmos w=0.4u l=1u ; holds the low side between P2 pulses
xmtbkeep tb t vss vss sg13_hv_nmos w=0.4u l=1u ; holds the low side between P2 pulses
xmtpark t benb vss vss sg13_hv_nmos w=0.6u l=0.45u ; fixed state in power-down
xct t vss cparasitic c=3f
xctb tb vss cparasitic c=3f

* CHOP DRIVERS
* One gate from P1. The falling side turns on the rising side's pull-up, so ch and chb break before they make.
xmchset ch t chn vss sg13_hv_nmos w=30u l=0.45u ; 2 pF low in ~1 ns, overpowers the pull-up
xmchsetp chn p1 vss vss sg13_hv_nmos w=30u l=0.45u
xmchbset chb tb chbn vss sg13_hv_nmos w=30u l=0.45u ; 2 pF low in ~1 ns, overpowers the pull-up
xmchbsetp chbn p1 vss vss sg13_hv_nmos w=30u l=0.45u
xmchup ch chb vdda vdda sg13_hv_pmos w=12u l=0.4u ; 2 pF high in ~4 ns at 3.0 V
xmchbup chb ch vdda vdda sg13_hv_pmos w=12u l=0.4u ; 2 pF high in ~4 ns at 3.0 V
xmchkeep ch chb vss vss sg13_hv_nmos w=0.4u l=1u ; holds the low side while P1 is low
xmchbkeep chb ch vss vss sg13_hv_nmos w=0.4u l=1u ; holds the low side while P1 is low
.ends clkgen
