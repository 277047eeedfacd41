.subckt th_switch in out clk clkb vdda vss

* GATE
xmn in clk out vss sg13_hv_nmos w=40u l=0.45u ng=1 ; 65 ohm at tt and 130 ohm at ss, 125 C, so C3 tracks in under 1 ns
xmp in clkb out vdda sg13_hv_pmos w=80u l=0.4u ng=2 ; twice the NMOS width for the weaker hole mobility

* HALF-SIZE DUMMIES ON THE HOLD SIDE
xdn out clkb out vss sg13_hv_nmos w=20u l=0.45u ng=1 ; takes the NMOS channel charge that goes to the hold side
xdp out clk out vdda sg13_hv_pmos w=40u l=0.4u ng=1 ; takes the PMOS channel charge that goes to the hold side
.ends th_switch
