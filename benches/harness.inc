* SOLVER
* KLU factors the whole chain's matrix in a quarter of Sparse's time, with the same waves.
* The decks cap the step at 1 ns. The earlier clock generator needed 0.5 ns, because a longer step
* into its inverter-trip P1 edge never converged. With the comparator delays 1 ns runs at every
* corner and saves about a third of the time points.
.option klu

* SUPPLIES
* Supplies and references ramp up from zero, so the runs start with uic and need no operating point.
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vss vss 0 0

* REFERENCES
vrefp vrefp_source 0 pwl(0 0 100n 2.5)
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 pwl(0 0 100n 0.5)
rrefn vrefn_source vrefn 10
vcm vcm_source 0 pwl(0 0 100n 1.5)
rcm vcm_source vcm 10

* CLOCK
.param period=162.7604n
vclk clk_source 0 pulse(0 {vddd} 0 0.3n 0.3n {period/2-0.3n} {period})
rclk clk_source clk 1k

* DATA
a_stream [ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 ds16 ds17 ds18
+ ds19 ds20 ds21 ds22 ds23 ds24 ds25 ds26 ds27 ds28 ds29
+ ] stream
a_bridge [ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 ds16 ds17 ds18
+ ds19 ds20 ds21 ds22 ds23 ds24 ds25 ds26 ds27 ds28 ds29
+ ] [
+ dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dd13 dd14 dd15 dd16 dd17 dd18 dd19
+ dd20 dd21 dd22 dd23 dd24 dd25 dd26 dd27 dd28 dd29
+ ] data_bridge
.model data_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n)
rd0 dd0 d0 1k
rd1 dd1 d1 1k
rd2 dd2 d2 1k
rd3 dd3 d3 1k
rd4 dd4 d4 1k
rd5 dd5 d5 1k
rd6 dd6 d6 1k
rd7 dd7 d7 1k
rd8 dd8 d8 1k
rd9 dd9 d9 1k
rd10 dd10 d10 1k
rd11 dd11 d11 1k
rd12 dd12 d12 1k
rd13 dd13 d13 1k
rd14 dd14 d14 1k
rd15 dd15 d15 1k
rd16 dd16 d16 1k
rd17 dd17 d17 1k
rd18 dd18 d18 1k
rd19 dd19 d19 1k
rd20 dd20 d20 1k
rd21 dd21 d21 1k
rd22 dd22 d22 1k
rd23 dd23 d23 1k
rd24 dd24 d24 1k
rd25 dd25 d25 1k
rd26 dd26 d26 1k
rd27 dd27 d27 1k
rd28 dd28 d28 1k
rd29 dd29 d29 1k

* LOAD
rloadp outp 0 20k
cloadp outp 0 5p
rloadn outn 0 20k
cloadn outn 0 5p

* MACRO
.include spice/clkgen.sp
.include spice/scdac.sp
.include spice/core.sp
.include spice/th.sp
.include spice/sk.sp

