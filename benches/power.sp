recsdac power: 0 dBFS 1 kHz tone near its zero crossing
.include benches/harness.inc
.include benches/static_control.inc
.include spice/recsdac.sp
.include benches/dut.inc
.model stream d_source(input_file="$ROOT/build/streams/tone1k.txt")

.tran 1n 4u 0 1n uic
.control
save v(vdda) i(vdda) v(vddd) i(vddd) v(vrefp) i(vrefp) v(vrefn) i(vrefn) v(vcm) i(vcm) v(ibias)
run

* POWER OF EVERY SUPPLY AND REFERENCE PIN
* Averaged over the last ten clocks, once the filter has settled.
let vdda_power = -v(vdda)*i(vdda)*1e3
let vddd_power = -v(vddd)*i(vddd)*1e3
let vrefp_power = -v(vrefp)*i(vrefp)*1e3
let vrefn_power = -v(vrefn)*i(vrefn)*1e3
let vcm_power = -v(vcm)*i(vcm)*1e3
let ibias_power = v(ibias)*10e-3
meas tran vdda_mw avg vdda_power from=2.3724u to=4u
meas tran vddd_mw avg vddd_power from=2.3724u to=4u
meas tran vrefp_mw avg vrefp_power from=2.3724u to=4u
meas tran vrefn_mw avg vrefn_power from=2.3724u to=4u
meas tran vcm_mw avg vcm_power from=2.3724u to=4u
meas tran ibias_mw avg ibias_power from=2.3724u to=4u
let power_mw = vdda_mw + vddd_mw + abs(vrefp_mw) + abs(vrefn_mw) + abs(vcm_mw) + ibias_mw
print power_mw
.endc
.end
