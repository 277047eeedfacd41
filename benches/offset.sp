recsdac offset: held offset of the SC-DAC and core at code 15, and each op-amp as a follower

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
* Each clock has P1 from 3.5 to 35 ns, P2 from 38.5 ns to 1.5 ns into the next clock and P3 from
* 83.5 ns to the next clock edge. The run starts inside P1 so the operating point is the reset.
.param period=162.7604n edge=0.3n
vp1 p1 0 pulse({vdd} 0 35n {edge} {edge} {period-31.8n} {period})
vp1b p1b 0 pulse(0 {vdd} 35n {edge} {edge} {period-31.8n} {period})
vp1d p1d 0 pulse({vdd} 0 36.5n {edge} {edge} {period-32.3n} {period})
vp1db p1db 0 pulse(0 {vdd} 36.5n {edge} {edge} {period-32.3n} {period})
vp2 p2 0 pulse(0 {vdd} 38.5n {edge} {edge} {period-37.3n} {period})
vp2b p2b 0 pulse({vdd} 0 38.5n {edge} {edge} {period-37.3n} {period})
vp2d p2d 0 pulse(0 {vdd} 39.5n {edge} {edge} {period-37.3n} {period})
vp2db p2db 0 pulse({vdd} 0 39.5n {edge} {edge} {period-37.3n} {period})
vp3 p3 0 pulse(0 {vdd} 83.5n {edge} {edge} {period-83.8n} {period})
vp3b p3b 0 pulse({vdd} 0 83.5n {edge} {edge} {period-83.8n} {period})

* CHOP PHASE
* Straight in even clocks, swapped 2 ns after P1 rises in odd ones.
vch ch 0 pulse({vdd} 0 {period+5.5n} {edge} {edge} {period-edge} {2*period})
vchb chb 0 pulse(0 {vdd} {period+5.5n} {edge} {edge} {period-edge} {2*period})

* CODE 15
vhigh high 0 {vdd}
xdac
+ high high high high high high high high high high high high high high high
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ high high high high high high high high high high high high high high high
+ p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vcm sump sumn vdacp vdacn vdda vss scdac

* CORE AND HOLD CAPACITORS
iota vbias_ota vss 20u
xcore sump sumn vdacp vdacn holdp holdn vcm p1 p1b p2 p2b p3 p3b ch chb vbias_ota vdda vss inp inn inp inn cmc cmc vdda vss core
xc3p holdp vss cap_cmim w=63.2u l=63.2u
xc3n holdn vss cap_cmim w=63.2u l=63.2u
cfolp holdp vss 1.3p
cfoln holdn vss 1.3p
* The hold nodes float until the first P3, so a large resistor gives them their level.
rholdp holdp vcm 1g
rholdn holdn vcm 1g

* CMFB START
* The sense capacitors only hold charge, so a servo behind a large inductor gives the control node
* the level that the switched refresh reaches in this sample. From .ic v(cmc)=0.9 the OTA outputs
* started near 0.34 V and the holds still moved by 0.03 mV after six clocks.
bservo servo 0 v = v(xcore.vbn) + (v(vdacp) + v(vdacn))/2 - v(vcm) ; sense capacitors at VCM minus vbn, as the refresh leaves them
lservo servo cmc 1g ; a short at DC, under a femtoamp of change in the run

* FOLLOWERS
ifp bfp vss 10u
ifn bfn vss 10u
xfp vcm fp fp bfp vdda vss vdda vss opamp tails=3 fold=2 miller=0.75 nulling_wn=0.5u nulling_wp=3u nulling_l=0.45u
xfn vcm fn fn bfn vdda vss vdda vss opamp tails=3 fold=2 miller=0.75 nulling_wn=0.5u nulling_wp=3u nulling_l=0.45u

* FILTER OP-AMPS WITH THE OUTPUT LOAD
isp bsp vss 10u
isn bsn vss 10u
xsp vcm sp sp bsp vdda vss vdda vss opamp pairs=3 miller=1.3
xsn vcm sn sn bsn vdda vss vdda vss opamp pairs=3 miller=1.3
rsp sp vss 20k
rsn sn vss 20k

.include spice/scdac.sp
.include spice/core.sp

.option klu

.control
save holdp holdn fp fn sp sn vcm
tran 0.5n 356.6n 0 0.5n
let held = (v(holdp) - v(holdn))*1000

* HELD VALUES
* Each hold is read 30 ns after its P3 falls. Clock 0 transfers straight, clock 1 swapped.
meas tran hold0 find held at=1.927604e-07
meas tran hold1 find held at=3.555208e-07

* OP-AMP INPUT OFFSETS
* Read at the first time point, which is the operating point. Once the DAC switches, VCM ripples
* by about 120 mV behind its 10 Ohm and the op-amps' outputs lag it by up to 0.01 mV.
let follower_p_offset_mv = (v(fp)[0] - v(vcm)[0])*1000
let follower_n_offset_mv = (v(fn)[0] - v(vcm)[0])*1000
let filter_p_offset_mv = (v(sp)[0] - v(vcm)[0])*1000
let filter_n_offset_mv = (v(sn)[0] - v(vcm)[0])*1000
print follower_p_offset_mv follower_n_offset_mv filter_p_offset_mv filter_n_offset_mv

* FIGURES
* The mean of a straight and a swapped hold is what the chopper cannot reach.
let static_offset_mv = (hold0 + hold1)/2
let chopped_offset_mv = (hold0 - hold1)/2
let opamp_offset_mv = follower_p_offset_mv
if abs(follower_n_offset_mv) > abs(opamp_offset_mv)
  let opamp_offset_mv = follower_n_offset_mv
end
if abs(filter_p_offset_mv) > abs(opamp_offset_mv)
  let opamp_offset_mv = filter_p_offset_mv
end
if abs(filter_n_offset_mv) > abs(opamp_offset_mv)
  let opamp_offset_mv = filter_n_offset_mv
end
let chain_offset_mv = static_offset_mv + follower_p_offset_mv - follower_n_offset_mv + filter_p_offset_mv - filter_n_offset_mv
print static_offset_mv chopped_offset_mv opamp_offset_mv chain_offset_mv
.endc
.end
