recsdac pd: EN low with CLK running and D toggling, sequencer as kit cells
.include benches/harness.inc
.include benches/soc_reference.inc
.include spice/recsdac.sp
.include benches/dut.inc
.include build/sequencer/sequencer_syn.sp
.model stream d_source(input_file="$ROOT/build/streams/tone20k.txt")

* RESET AND ENABLE
vrst_n rst_n_source 0 pwl(0 0 200n 0 200.3n {vddd})
rrst_n rst_n_source rst_n 1k
ven en 0 0

* SEQUENCER
xsequencer clk rst_n en bias_en clk_en hold_cm ready vddd vss sequencer
cready ready 0 10f

.tran 1n 2u 0 1n uic
.control
save i(vdda) i(vddd) i(vrefp) i(vrefn) i(vcm) i(vibias)
run

* CURRENT OF EVERY SUPPLY AND REFERENCE PIN
* Averaged over the second microsecond, after the power-up ramp.
let vdda_current = -i(vdda)*1e6
let vddd_current = -i(vddd)*1e6
let vrefp_current = -i(vrefp)*1e6
let vrefn_current = -i(vrefn)*1e6
let vcm_current = -i(vcm)*1e6
let ibias_current = i(vibias)*1e6
meas tran vdda_ua avg vdda_current from=1u to=2u
meas tran vddd_ua avg vddd_current from=1u to=2u
meas tran vrefp_ua avg vrefp_current from=1u to=2u
meas tran vrefn_ua avg vrefn_current from=1u to=2u
meas tran vcm_ua avg vcm_current from=1u to=2u
meas tran ibias_ua avg ibias_current from=1u to=2u
let supply_ua = abs(vdda_ua) + abs(vddd_ua) + abs(vrefp_ua) + abs(vrefn_ua) + abs(vcm_ua) + abs(ibias_ua)
print supply_ua
.endc
.end
