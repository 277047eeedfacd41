recsdac short_en: EN high for ten clocks from 0.5 us, shorter than WAKE, then low, sequencer in d_cosim
.include benches/harness.inc
.include benches/soc_reference.inc
.include spice/recsdac.sp
.include benches/dut.inc
.model stream d_source(input_file="$ROOT/build/streams/wake.txt")

* RESET AND ENABLE
* EN falls after ten clocks, long before WAKE would end, so the sequencer goes from WAKE through
* SLEEP back to OFF without releasing the outputs.
.param t_en=500n t_low={t_en+10*period}
vrst_n rst_n_source 0 pwl(0 0 200n 0 200.3n {vddd})
rrst_n rst_n_source rst_n 1k
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+0.3n} {vddd} {t_low} {vddd} {t_low+0.3n} 0)
ren en_source en 1k

* SEQUENCER
* One threshold at half VDDD, because a level between two thresholds is read as a second clock edge.
a_sequencer_in [clk rst_n en] [clk_digital rst_n_digital en_digital] sequencer_in
.model sequencer_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
a_sequencer [clk_digital rst_n_digital en_digital]
+ [bias_req_digital clk_en_digital hold_cm_digital ready_digital] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]
a_sequencer_out [bias_req_digital clk_en_digital hold_cm_digital ready_digital]
+ [bias_req_source clk_en_source hold_cm_source ready_source] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n
rbias_req bias_req_source bias_en 1k
rclk_en clk_en_source clk_en 1k
rhold_cm hold_cm_source hold_cm 1k
rready ready_source ready 1k
cready ready 0 10f

* BIAS_REQ falls eight clocks after EN is seen low, near 3.8 us, and the last microsecond reads OFF.
.tran 1n 5u 0 1n uic
.control
save v(outp) v(outn) v(xdut.p3) v(ready) v(bias_en) v(clk_en) v(hold_cm)
run

* SEQUENCER OUTPUTS
let ready_abs = abs(v(ready))
let p3_abs = abs(v(xdut.p3))
meas tran ready_max_v max ready_abs from=0 to=5u
meas tran bias_en_max_v max v(bias_en) from=0.5u to=3u
meas tran hold_cm_min_v min v(hold_cm) from=0.5u to=5u
meas tran bias_en_end_v max v(bias_en) from=4.5u to=5u
meas tran clk_en_end_v max v(clk_en) from=4.5u to=5u
meas tran p3_max_v max p3_abs from=0.5u to=5u

* OUTPUTS
let out_diff_mv = 1e3*abs(v(outp) - v(outn))
let out_high_mv = 1e3*abs(v(outp))
let out_low_mv = 1e3*abs(v(outn))
meas tran out_diff_max_mv max out_diff_mv from=0.5u to=5u
meas tran outp_end_mv max out_high_mv from=4.5u to=5u
meas tran outn_end_mv max out_low_mv from=4.5u to=5u
meas tran outp_max_mv max out_high_mv from=0 to=5u
let out_end_mv = outp_end_mv
if outn_end_mv > out_end_mv
  let out_end_mv = outn_end_mv
end
print ready_max_v p3_max_v bias_en_max_v hold_cm_min_v bias_en_end_v clk_en_end_v
print out_diff_max_mv outp_max_mv out_end_mv
.endc
.end
