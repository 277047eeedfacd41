recsdac clkgen: phase edges, chop phase and time points a clock, clock generator and bias alone
.option klu
.include spice/clkgen.sp

* SUPPLIES
* Supplies ramp up from zero like the whole-chain decks, so the run starts with uic.
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vss vss 0 0
emid mid 0 vdda 0 0.5
elow low 0 vdda 0 0.2
vcm vcm_source 0 pwl(0 0 100n 1.5)
rcm vcm_source vcm 10

* BIAS
iibias 0 ibias pwl(0 0 100n 10u)
xbias ibias ben benb vdda vdda vdda vdda vdda ib_dly1 ib_dly2 vdda vss bias

* CLOCK AND SEQUENCER OUTPUTS
* hold_cm is released at the third CLK rising, as the sequencer would.
.param period=162.7604n
vclk clk_source 0 pulse(0 {vddd} 0 0.3n 0.3n {period/2-0.3n} {period})
rclk clk_source clk 1k
vbias_en bias_en_source 0 pwl(0 0 100n {vddd})
rbias_en bias_en_source bias_en 1k
vclk_en clk_en_source 0 pwl(0 0 100n {vddd})
rclk_en clk_en_source clk_en 1k
vhold_cm hold_cm_source 0 pwl(0 0 100n {vddd} {3*period} {vddd} {3*period+0.3n} 0)
rhold_cm hold_cm_source hold_cm 1k

* DATA
* Even and odd bits toggle in opposite senses every clock, 5 ns after CLK falls.
veven even 0 pulse(0 {vddd} {period/2+5n} 0.3n 0.3n {period-0.3n} {2*period})
vodd odd 0 pulse({vddd} 0 {period/2+5n} 0.3n 0.3n {period-0.3n} {2*period})
rd0 even d0 1k
rd1 odd d1 1k
rd2 even d2 1k
rd3 odd d3 1k
rd4 even d4 1k
rd5 odd d5 1k
rd6 even d6 1k
rd7 odd d7 1k
rd8 even d8 1k
rd9 odd d9 1k
rd10 even d10 1k
rd11 odd d11 1k
rd12 even d12 1k
rd13 odd d13 1k
rd14 even d14 1k
rd15 odd d15 1k
rd16 even d16 1k
rd17 odd d17 1k
rd18 even d18 1k
rd19 odd d19 1k
rd20 even d20 1k
rd21 odd d21 1k
rd22 even d22 1k
rd23 odd d23 1k
rd24 even d24 1k
rd25 odd d25 1k
rd26 even d26 1k
rd27 odd d27 1k
rd28 even d28 1k
rd29 odd d29 1k

* CLOCK GENERATOR
xclock clk clk_en bias_en hold_cm vdda vddd vss
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29
+ ib_dly1 ib_dly2 vcm p1 p1b p1d p1db p2 p2b p2d p2db p3 p3b ben benb hcm hcmb
+ dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dh9 dh10 dh11 dh12 dh13 dh14 dh15 dh16 dh17 dh18 dh19
+ dh20 dh21 dh22 dh23 dh24 dh25 dh26 dh27 dh28 dh29
+ dhb0 dhb1 dhb2 dhb3 dhb4 dhb5 dhb6 dhb7 dhb8 dhb9 dhb10 dhb11 dhb12 dhb13 dhb14 dhb15
+ dhb16 dhb17 dhb18 dhb19 dhb20 dhb21 dhb22 dhb23 dhb24 dhb25 dhb26 dhb27 dhb28 dhb29
+ ch chb clkgen

* PHASE LOADS
xcp1 p1 vss cparasitic c=2p
xcp1b p1b vss cparasitic c=2p
xcp1d p1d vss cparasitic c=1.5p
xcp1db p1db vss cparasitic c=1.5p
xcp2 p2 vss cparasitic c=1p
xcp2b p2b vss cparasitic c=1p
xcp2d p2d vss cparasitic c=1.5p
xcp2db p2db vss cparasitic c=1.5p
xcp3 p3 vss cparasitic c=0.2p
xcp3b p3b vss cparasitic c=0.2p
xcch ch vss cparasitic c=2p
xcchb chb vss cparasitic c=2p

* DATA LOADS
* About the gate load of one unit's bit gating on each shifter output.
xcdh0 dh0 vss cparasitic c=50f
xcdh1 dh1 vss cparasitic c=50f
xcdh2 dh2 vss cparasitic c=50f
xcdh3 dh3 vss cparasitic c=50f
xcdh4 dh4 vss cparasitic c=50f
xcdh5 dh5 vss cparasitic c=50f
xcdh6 dh6 vss cparasitic c=50f
xcdh7 dh7 vss cparasitic c=50f
xcdh8 dh8 vss cparasitic c=50f
xcdh9 dh9 vss cparasitic c=50f
xcdh10 dh10 vss cparasitic c=50f
xcdh11 dh11 vss cparasitic c=50f
xcdh12 dh12 vss cparasitic c=50f
xcdh13 dh13 vss cparasitic c=50f
xcdh14 dh14 vss cparasitic c=50f
xcdh15 dh15 vss cparasitic c=50f
xcdh16 dh16 vss cparasitic c=50f
xcdh17 dh17 vss cparasitic c=50f
xcdh18 dh18 vss cparasitic c=50f
xcdh19 dh19 vss cparasitic c=50f
xcdh20 dh20 vss cparasitic c=50f
xcdh21 dh21 vss cparasitic c=50f
xcdh22 dh22 vss cparasitic c=50f
xcdh23 dh23 vss cparasitic c=50f
xcdh24 dh24 vss cparasitic c=50f
xcdh25 dh25 vss cparasitic c=50f
xcdh26 dh26 vss cparasitic c=50f
xcdh27 dh27 vss cparasitic c=50f
xcdh28 dh28 vss cparasitic c=50f
xcdh29 dh29 vss cparasitic c=50f
xcdhb0 dhb0 vss cparasitic c=50f
xcdhb1 dhb1 vss cparasitic c=50f
xcdhb2 dhb2 vss cparasitic c=50f
xcdhb3 dhb3 vss cparasitic c=50f
xcdhb4 dhb4 vss cparasitic c=50f
xcdhb5 dhb5 vss cparasitic c=50f
xcdhb6 dhb6 vss cparasitic c=50f
xcdhb7 dhb7 vss cparasitic c=50f
xcdhb8 dhb8 vss cparasitic c=50f
xcdhb9 dhb9 vss cparasitic c=50f
xcdhb10 dhb10 vss cparasitic c=50f
xcdhb11 dhb11 vss cparasitic c=50f
xcdhb12 dhb12 vss cparasitic c=50f
xcdhb13 dhb13 vss cparasitic c=50f
xcdhb14 dhb14 vss cparasitic c=50f
xcdhb15 dhb15 vss cparasitic c=50f
xcdhb16 dhb16 vss cparasitic c=50f
xcdhb17 dhb17 vss cparasitic c=50f
xcdhb18 dhb18 vss cparasitic c=50f
xcdhb19 dhb19 vss cparasitic c=50f
xcdhb20 dhb20 vss cparasitic c=50f
xcdhb21 dhb21 vss cparasitic c=50f
xcdhb22 dhb22 vss cparasitic c=50f
xcdhb23 dhb23 vss cparasitic c=50f
xcdhb24 dhb24 vss cparasitic c=50f
xcdhb25 dhb25 vss cparasitic c=50f
xcdhb26 dhb26 vss cparasitic c=50f
xcdhb27 dhb27 vss cparasitic c=50f
xcdhb28 dhb28 vss cparasitic c=50f
xcdhb29 dhb29 vss cparasitic c=50f

* Fourteen clocks, the edges read in clocks 4 to 12.
.tran 1n {14.5*period} 0 0.5n uic
.control
save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(p3) v(p3b) v(ch) v(chb)
+ v(hcm) v(mid) v(low) v(clk)
run

* TIME POINTS A CLOCK
let period = 162.7604e-9
let first = 4
let last = 12
let inwin = (time ge first*period) & (time lt (last+1)*period)
let points_per_clock = mean(inwin)*length(inwin)/(last-first+1)
print points_per_clock

* P3 WHILE HOLD_CM IS HIGH
meas tran p3_during_hcm_v max v(p3) from=150n to={2.9*162.7604n}
print p3_during_hcm_v

* PHASE EDGES
* Each clock k starts at k times the period, and its P3 and P2 end in clock k+1.
let t_p1_min = 1
let t_p1_max = 0
let p1_p1d_gap_min = 1
let p1d_p2_gap_min = 1
let t_dg_min = 1
let t_dg_max = 0
let p3_p2_gap_min = 1
let p3_width_min = 1
let chop_delay_max = 0
let chop_bbm_min = 1
let p2_p1_gap_min = 1
let p2d_p1d_gap_min = 1
let phase_skew_max = 0
let k = first
while k le last
  let start = k*period
  let next = (k+1)*period
  meas tran p1_rise when v(p1)=v(mid) rise=1 td=$&start
  meas tran p1_fall when v(p1)=v(mid) fall=1 td=$&start
  meas tran p1b_rise when v(p1b)=v(mid) rise=1 td=$&start
  meas tran p1b_fall when v(p1b)=v(mid) fall=1 td=$&start
  meas tran p1d_fall when v(p1d)=v(mid) fall=1 td=$&start
  meas tran p1d_rise when v(p1d)=v(mid) rise=1 td=$&start
  meas tran p2d_fall when v(p2d)=v(mid) fall=1 td=$&start
  meas tran p2_end when v(p2)=v(mid) fall=1 td=$&start
  meas tran p2_rise when v(p2)=v(mid) rise=1 td=$&start
  meas tran p2b_fall when v(p2b)=v(mid) fall=1 td=$&start
  meas tran p3_rise when v(p3)=v(mid) rise=1 td=$&start
  meas tran p3b_fall when v(p3b)=v(mid) fall=1 td=$&start
  meas tran p3_fall when v(p3)=v(mid) fall=1 td=$&next
  meas tran p2_fall when v(p2)=v(mid) fall=1 td=$&next
  meas tran ch_cross when v(ch)=v(mid) cross=1 td=$&start
  meas tran ch_low when v(ch)=v(low) cross=1 td=$&start
  meas tran chb_low when v(chb)=v(low) cross=1 td=$&start
  meas tran ch_end find v(ch) at=$&next
  meas tran mid_end find v(mid) at=$&next
  let t_p1 = p1_fall - p1_rise
  let t_p1_min = t_p1_min lt t_p1 ? t_p1_min : t_p1
  let t_p1_max = t_p1_max gt t_p1 ? t_p1_max : t_p1
  let gap = p1d_fall - p1_fall
  let p1_p1d_gap_min = p1_p1d_gap_min lt gap ? p1_p1d_gap_min : gap
  let gap = p2_rise - p1d_fall
  let p1d_p2_gap_min = p1d_p2_gap_min lt gap ? p1d_p2_gap_min : gap
  let t_dg = p3_rise - p2_rise
  let t_dg_min = t_dg_min lt t_dg ? t_dg_min : t_dg
  let t_dg_max = t_dg_max gt t_dg ? t_dg_max : t_dg
  let gap = p2_fall - p3_fall
  let p3_p2_gap_min = p3_p2_gap_min lt gap ? p3_p2_gap_min : gap
  let gap = p1_rise - p2_end
  let p2_p1_gap_min = p2_p1_gap_min lt gap ? p2_p1_gap_min : gap
  let gap = p1d_rise - p2d_fall
  let p2d_p1d_gap_min = p2d_p1d_gap_min lt gap ? p2d_p1d_gap_min : gap
  let width = p3_fall - p3_rise
  let p3_width_min = p3_width_min lt width ? p3_width_min : width
  let delay = ch_cross - p1_rise
  let chop_delay_max = chop_delay_max gt delay ? chop_delay_max : delay
  let bbm = ch_end gt mid_end ? ch_low - chb_low : chb_low - ch_low
  let chop_bbm_min = chop_bbm_min lt bbm ? chop_bbm_min : bbm
  let skew = abs(p1_rise - p1b_fall) gt abs(p1_fall - p1b_rise) ? abs(p1_rise - p1b_fall) : abs(p1_fall - p1b_rise)
  let skew = skew gt abs(p2_rise - p2b_fall) ? skew : abs(p2_rise - p2b_fall)
  let skew = skew gt abs(p3_rise - p3b_fall) ? skew : abs(p3_rise - p3b_fall)
  let phase_skew_max = phase_skew_max gt skew ? phase_skew_max : skew
  let k = k + 1
end

* CHOP TOGGLES
* One change a clock, counted over the same clocks.
let ch_above = v(ch) gt v(mid)
let n = length(ch_above)
let ch_change = abs(ch_above[1,n-1] - ch_above[0,n-2]) * inwin[1,n-1]
let chop_toggles_per_clock = mean(ch_change)*length(ch_change)/(last-first+1)

* FIGURES
* The two delays print their shortest and their longest clock under one name.
let t_p1_ns = t_p1_min*1e9
print t_p1_ns
let t_p1_ns = t_p1_max*1e9
print t_p1_ns
let t_dg_ns = t_dg_min*1e9
print t_dg_ns
let t_dg_ns = t_dg_max*1e9
print t_dg_ns
let p1_p1d_gap_ns = p1_p1d_gap_min*1e9
let p1d_p2_gap_ns = p1d_p2_gap_min*1e9
let p3_p2_gap_ns = p3_p2_gap_min*1e9
let p3_width_ns = p3_width_min*1e9
let chop_delay_ns = chop_delay_max*1e9
let chop_bbm_ns = chop_bbm_min*1e9
let phase_skew_ns = phase_skew_max*1e9
let p2_p1_gap_ns = p2_p1_gap_min*1e9
let p2d_p1d_gap_ns = p2d_p1d_gap_min*1e9
print p1_p1d_gap_ns p1d_p2_gap_ns p3_p2_gap_ns p3_width_ns
print p2_p1_gap_ns p2d_p1d_gap_ns
print chop_toggles_per_clock chop_delay_ns chop_bbm_ns phase_skew_ns
.endc
.end
