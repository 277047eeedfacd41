* VDDA GATES
.subckt clkgen_inv a y vdda vss wn=1u wp=2.5u nlength=0.45u plength=0.4u
xmn y a vss vss sg13_hv_nmos w={wn} l={nlength} ; size set per instance
xmp y a vdda vdda sg13_hv_pmos w={wp} l={plength} ; size set per instance
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdda vss
xmna y a mid vss sg13_hv_nmos w=1.6u l=0.45u ; stack of two, drives one small inverter
xmnb mid b vss vss sg13_hv_nmos w=1.6u l=0.45u ; stack of two
xmpa y a vdda vdda sg13_hv_pmos w=2u l=0.4u ; balances the stacked pull-down
xmpb y b vdda vdda sg13_hv_pmos w=2u l=0.4u ; balances the stacked pull-down
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdda vss
xmna y a mid1 vss sg13_hv_nmos w=2.4u l=0.45u ; stack of three, drives one small inverter
xmnb mid1 b mid2 vss sg13_hv_nmos w=2.4u l=0.45u ; stack of three
xmnc mid2 c vss vss sg13_hv_nmos w=2.4u l=0.45u ; stack of three
xmpa y a vdda vdda sg13_hv_pmos w=2u l=0.4u ; balances the stacked pull-down
xmpb y b vdda vdda sg13_hv_pmos w=2u l=0.4u ; balances the stacked pull-down
xmpc y c vdda vdda sg13_hv_pmos w=2u l=0.4u ; balances the stacked pull-down
.ends clkgen_nand3

.subckt clkgen clk clk_en bias_en hold_cm vdda vddd vss d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 ib_dly1 ib_dly2
+ p1 p1b p1d p1db p2 p2b p2d p2db p3 p3b ben benb hcm hcmb
+ dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dh9 dh10 dh11 dh12 dh13 dh14 dh15 dh16 dh17 dh18 dh19 dh20 dh21 dh22 dh23 dh24 dh25 dh26 dh27 dh28 dh29
+ dhb0 dhb1 dhb2 dhb3 dhb4 dhb5 dhb6 dhb7 dhb8 dhb9 dhb10 dhb11 dhb12 dhb13 dhb14 dhb15 dhb16 dhb17 dhb18 dhb19 dhb20 dhb21 dhb22 dhb23 dhb24 dhb25 dhb26 dhb27 dhb28 dhb29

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
xlsd0 d0 clk_en dh0 dhb0 vdda vddd vss level_shifter
xlsd1 d1 clk_en dh1 dhb1 vdda vddd vss level_shifter
xlsd2 d2 clk_en dh2 dhb2 vdda vddd vss level_shifter
xlsd3 d3 clk_en dh3 dhb3 vdda vddd vss level_shifter
xlsd4 d4 clk_en dh4 dhb4 vdda vddd vss level_shifter
xlsd5 d5 clk_en dh5 dhb5 vdda vddd vss level_shifter
xlsd6 d6 clk_en dh6 dhb6 vdda vddd vss level_shifter
xlsd7 d7 clk_en dh7 dhb7 vdda vddd vss level_shifter
xlsd8 d8 clk_en dh8 dhb8 vdda vddd vss level_shifter
xlsd9 d9 clk_en dh9 dhb9 vdda vddd vss level_shifter
xlsd10 d10 clk_en dh10 dhb10 vdda vddd vss level_shifter
xlsd11 d11 clk_en dh11 dhb11 vdda vddd vss level_shifter
xlsd12 d12 clk_en dh12 dhb12 vdda vddd vss level_shifter
xlsd13 d13 clk_en dh13 dhb13 vdda vddd vss level_shifter
xlsd14 d14 clk_en dh14 dhb14 vdda vddd vss level_shifter
xlsd15 d15 clk_en dh15 dhb15 vdda vddd vss level_shifter
xlsd16 d16 clk_en dh16 dhb16 vdda vddd vss level_shifter
xlsd17 d17 clk_en dh17 dhb17 vdda vddd vss level_shifter
xlsd18 d18 clk_en dh18 dhb18 vdda vddd vss level_shifter
xlsd19 d19 clk_en dh19 dhb19 vdda vddd vss level_shifter
xlsd20 d20 clk_en dh20 dhb20 vdda vddd vss level_shifter
xlsd21 d21 clk_en dh21 dhb21 vdda vddd vss level_shifter
xlsd22 d22 clk_en dh22 dhb22 vdda vddd vss level_shifter
xlsd23 d23 clk_en dh23 dhb23 vdda vddd vss level_shifter
xlsd24 d24 clk_en dh24 dhb24 vdda vddd vss level_shifter
xlsd25 d25 clk_en dh25 dhb25 vdda vddd vss level_shifter
xlsd26 d26 clk_en dh26 dhb26 vdda vddd vss level_shifter
xlsd27 d27 clk_en dh27 dhb27 vdda vddd vss level_shifter
xlsd28 d28 clk_en dh28 dhb28 vdda vddd vss level_shifter
xlsd29 d29 clk_en dh29 dhb29 vdda vddd vss level_shifter

* P1 DELAY
* The ramp charges only while P2D is low, so the P3, P2 and P2D fall times do not shorten P1.
xmref1 ib_dly1 ib_dly1 vdda vdda sg13_hv_pmos w=8u l=4u ; long for mirror accuracy at 10 uA
xmoff1 ib_dly1 ben vdda vdda sg13_hv_pmos w=0.4u l=0.4u ; only parks the mirror gate at VDDA in power-down
xmsw1 src1 p2d vdda vdda sg13_hv_pmos w=2u l=0.4u ; 10 uA at a few mV
xmsrc1 ramp1 ib_dly1 src1 vdda sg13_hv_pmos w=8u l=4u ; matches the reference diode
xmrst1 ramp1 rst1 vss vss sg13_hv_nmos w=1u l=0.45u ; empties the ramp within the low half of CLK
xcr1 ramp1 vss cap_cmim w=9.6u l=9.6u ; 138 fF, with ~20 fF of gates and junctions 10 uA reaches the trip point in ~32 ns
xcwr1 ramp1 vss cparasitic c=5f
xrst1 ck cen rst1 vdda vss clkgen_nand2
xtrip1 ramp1 t1b vdda vss clkgen_inv wn=0.6u wp=1.5u ; trips near VDDA/2
xa ck t1b ab vdda vss clkgen_nand2
xainv ab a vdda vss clkgen_inv wn=1u wp=2.5u ; three gate loads

* P3 DELAY
xmref2 ib_dly2 ib_dly2 vdda vdda sg13_hv_pmos w=8u l=4u ; long for mirror accuracy at 10 uA
xmoff2 ib_dly2 ben vdda vdda sg13_hv_pmos w=0.4u l=0.4u ; only parks the mirror gate at VDDA in power-down
* The current runs into the reset switch while P2 is low.
xmsrc2 ramp2 ib_dly2 vdda vdda sg13_hv_pmos w=8u l=4u ; matches the reference diode
xmrst2 ramp2 p2b vss vss sg13_hv_nmos w=1u l=0.45u ; empties the ramp and holds it within ~50 mV of VSS against 10 uA
xcr2 ramp2 vss cap_cmim w=13u l=13u ; 254 fF, with ~20 fF of gates and junctions 10 uA reaches the trip point in ~43 ns
xcwr2 ramp2 vss cparasitic c=5f
xtrip2 ramp2 t2b vdda vss clkgen_inv wn=0.6u wp=1.5u ; trips near VDDA/2
xt2 t2b trip2 vdda vss clkgen_inv wn=1u wp=2.5u ; one gate load

* NON-OVERLAP LOGIC
xp2dn p2d p2dn vdda vss clkgen_inv wn=1u wp=2.5u ; one gate load
xp1dd1 p1d p1dd1 vdda vss clkgen_inv wn=0.4u wp=1u nlength=1.8u plength=1.8u ; slow stage, keeps P2 at least 2 ns after P1D
xp1dd2 p1dd1 p1dd2 vdda vss clkgen_inv wn=0.4u wp=1u nlength=1.8u plength=1.8u ; slow stage
xp1dn p1dd2 p1dn vdda vss clkgen_inv wn=0.4u wp=1u nlength=1.8u plength=1.8u ; slow stage
xp3d1 p3b p3d1 vdda vss clkgen_inv wn=0.4u wp=1u nlength=1.5u plength=1.5u ; slow stage, keeps P2 at least 1 ns after P3
xp3d2 p3d1 p3bd vdda vss clkgen_inv wn=0.4u wp=1u nlength=1.5u plength=1.5u ; slow stage
xq1 a p2dn q1 vdda vss clkgen_nand2
xx2 ab p1dn x2 vdda vss clkgen_nand2
xq2 x2 p3bd q2 vdda vss clkgen_nand2
xq3 trip2 ab hcmb q3 vdda vss clkgen_nand3
xcq1 q1 vss cparasitic c=5f
xcq2 q2 vss cparasitic c=5f
xcq3 q3 vss cparasitic c=5f

* P1 DRIVERS
xp1s q1 p1s vdda vss clkgen_inv wn=1u wp=2.5u ; first of three stages into 2 pF
xp1m p1s p1m vdda vss clkgen_inv wn=4u wp=10u ; taper of four
xp1l p1m p1 vdda vss clkgen_inv wn=16u wp=40u ; 2 pF in under 2 ns at 3.0 V
xp1bm q1 p1bm vdda vss clkgen_inv wn=3u wp=7.5u ; first of two stages into 2 pF
xp1bl p1bm p1b vdda vss clkgen_inv wn=16u wp=40u ; 2 pF in under 2 ns at 3.0 V

* P1D DRIVERS
xp1ds1 p1 p1ds1 vdda vss clkgen_inv wn=0.4u wp=1u nlength=1.5u plength=1.5u ; slow stage sets the P1 to P1D gap
xp1ds2 p1ds1 p1ds2 vdda vss clkgen_inv wn=0.8u wp=2u nlength=0.8u plength=0.8u ; slow stage, first of three into 1.5 pF
xp1dm p1ds2 p1dm vdda vss clkgen_inv wn=3u wp=7.5u ; taper of four
xp1dl p1dm p1d vdda vss clkgen_inv wn=12u wp=30u ; 1.5 pF in under 2 ns at 3.0 V
xp1dbs p1 p1dbs vdda vss clkgen_inv wn=0.8u wp=2u ; first of three stages into 1.5 pF
xp1dbm p1dbs p1dbm vdda vss clkgen_inv wn=3u wp=7.5u ; taper of four
xp1dbl p1dbm p1db vdda vss clkgen_inv wn=12u wp=30u ; 1.5 pF in under 2 ns at 3.0 V

* P2 DRIVERS
xp2m q2 p2m vdda vss clkgen_inv wn=2u wp=5u ; first of two stages into 1 pF
xp2l p2m p2 vdda vss clkgen_inv wn=8u wp=20u ; 1 pF in under 2 ns at 3.0 V
xp2bs q2 p2bs vdda vss clkgen_inv wn=0.6u wp=1.5u ; first of three stages into 1 pF
xp2bm p2bs p2bm vdda vss clkgen_inv wn=2u wp=5u ; taper of four
xp2bl p2bm p2b vdda vss clkgen_inv wn=8u wp=20u ; 1 pF in under 2 ns at 3.0 V

* P2D DRIVERS
xp2ds1 p2 p2ds1 vdda vss clkgen_inv wn=0.4u wp=1u nlength=1.5u plength=1.5u ; slow stage sets the P2 to P2D gap
xp2ds2 p2ds1 p2ds2 vdda vss clkgen_inv wn=0.8u wp=2u nlength=0.8u plength=0.8u ; slow stage, first of three into 1.5 pF
xp2dm p2ds2 p2dm vdda vss clkgen_inv wn=3u wp=7.5u ; taper of four
xp2dl p2dm p2d vdda vss clkgen_inv wn=12u wp=30u ; 1.5 pF in under 2 ns at 3.0 V
xp2dbs p2 p2dbs vdda vss clkgen_inv wn=0.8u wp=2u ; first of three stages into 1.5 pF
xp2dbm p2dbs p2dbm vdda vss clkgen_inv wn=3u wp=7.5u ; taper of four
xp2dbl p2dbm p2db vdda vss clkgen_inv wn=12u wp=30u ; 1.5 pF in under 2 ns at 3.0 V

* P3 DRIVERS
xp3s q3 p3s vdda vss clkgen_inv wn=0.6u wp=1.5u ; first of three stages into 0.2 pF
xp3m p3s p3m vdda vss clkgen_inv wn=1u wp=2.5u ; taper of two
xp3l p3m p3 vdda vss clkgen_inv wn=3u wp=7.5u ; 0.2 pF in well under 2 ns
xp3bm q3 p3bm vdda vss clkgen_inv wn=1u wp=2.5u ; first of two stages into 0.2 pF
xp3bl p3bm p3b vdda vss clkgen_inv wn=3u wp=7.5u ; 0.2 pF in well under 2 ns
.ends clkgen
