recsdac core_step: full-scale steps of the SC-DAC and core into C3 and the follower's input

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vss vss 0 0
vrefp vrefp_source 0 2.5
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
vcm vcm_source 0 1.5
rcm vcm_source vcm 10

* PHASES
* The longest P1 (3.5 to 43.5 ns) and the shortest track window (P3 high for the last 65 ns of the
* clock) leave t_dg at 51.3 ns, the tightest case that the phase budget allows.
.param period=162.7604n edge=0.3n
vp1 p1 0 pulse({vdd} 0 43.5n {edge} {edge} {period-40.3n} {period})
vp1b p1b 0 pulse(0 {vdd} 43.5n {edge} {edge} {period-40.3n} {period})
vp1d p1d 0 pulse({vdd} 0 44.5n {edge} {edge} {period-40.3n} {period})
vp1db p1db 0 pulse(0 {vdd} 44.5n {edge} {edge} {period-40.3n} {period})
vp2 p2 0 pulse(0 {vdd} 46.5n {edge} {edge} {period-45.3n} {period})
vp2b p2b 0 pulse({vdd} 0 46.5n {edge} {edge} {period-45.3n} {period})
vp2d p2d 0 pulse(0 {vdd} 47.5n {edge} {edge} {period-45.3n} {period})
vp2db p2db 0 pulse({vdd} 0 47.5n {edge} {edge} {period-45.3n} {period})
vp3 p3 0 pulse(0 {vdd} {period-65n} {edge} {edge} {65n-edge} {period})
vp3b p3b 0 pulse({vdd} 0 {period-65n} {edge} {edge} {65n-edge} {period})

* CHOP PHASE
vch ch 0 pulse({vdd} 0 {period+5.5n} {edge} {edge} {period-edge} {2*period})
vchb chb 0 pulse(0 {vdd} {period+5.5n} {edge} {edge} {period-edge} {2*period})

* CODE
* Code 0 in clocks 0 to 3, 30 in clocks 4 to 7 (straight first hold), 0 in clocks 8 to 10 and
* 30 from clock 11 (swapped first hold). The bits change 90 ns into the clock before, as D does.
vbit bit 0 pwl(0 0 578.2812n 0 578.5812n {vdd} 1229.3228n {vdd} 1229.6228n 0 1717.6040n 0 1717.9040n {vdd})
vbitb bitb 0 pwl(0 {vdd} 578.2812n {vdd} 578.5812n 0 1229.3228n 0 1229.6228n {vdd} 1717.6040n {vdd} 1717.9040n 0)
xdac
+ bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit
+ bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb bitb
+ p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm sump sumn vdacp vdacn vdda vss scdac

* CORE, HOLD CAPACITORS AND THE FOLLOWERS' INPUTS
iota vbias_ota vss 20u
xcore sump sumn vdacp vdacn holdp holdn vcm p1 p1b p2 p2b p3 p3b ch chb vbias_ota vdda vss inp inn inp inn cmc cmc vdda vss core
xc3p holdp vss cap_cmim w=63.2u l=63.2u
xc3n holdn vss cap_cmim w=63.2u l=63.2u
cfolp holdp vss 1.3p
cfoln holdn vss 1.3p
rholdp holdp vcm 1g
rholdn holdn vcm 1g
.ic v(cmc)=0.9

.include spice/scdac.sp
.include spice/core.sp

.control
save holdp holdn vdacp vdacn sump sumn
tran 0.5n 2.6142u 0 0.5n
let held = (v(holdp) - v(holdn))*1000

* HELD VALUES
* Each hold is read 5 ns after its P3 falls. Even clocks transfer straight, odd ones swapped.
meas tran hold2 find held at=4.932812e-07
meas tran hold3 find held at=6.560416e-07
meas tran hold4 find held at=8.188020e-07
meas tran hold5 find held at=9.815624e-07
meas tran hold6 find held at=1.144323e-06
meas tran hold7 find held at=1.307083e-06
meas tran hold8 find held at=1.469844e-06
meas tran hold9 find held at=1.632604e-06
meas tran hold10 find held at=1.795364e-06
meas tran hold11 find held at=1.958125e-06
meas tran hold12 find held at=2.120885e-06
meas tran hold13 find held at=2.283646e-06
meas tran hold14 find held at=2.446406e-06

* C2 RESIDUE AT THE END OF THE P1 BEFORE THE FIRST FULL-SCALE TRANSFER
let c2 = (v(sump) - v(vdacn) - v(sumn) + v(vdacp))*1000
meas tran residue_mv find c2 at=6.940416e-07

* FIGURES
* Each first hold is compared with the hold two clocks later, in the same chop phase.
let settle_straight_pct = 100*abs(hold4 - hold6)/abs(hold6)
let settle_swapped_pct = 100*abs(hold11 - hold13)/abs(hold13)
let settle_down_pct = 100*abs(hold8 - hold10)/abs(hold10)
let core_settle_error_pct = settle_straight_pct
if settle_swapped_pct > core_settle_error_pct
  let core_settle_error_pct = settle_swapped_pct
end
let fullscale_mv = (hold6 + hold7)/2
print settle_straight_pct settle_swapped_pct settle_down_pct core_settle_error_pct fullscale_mv
.endc
.end
