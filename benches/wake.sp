recsdac wake: EN at 0.5 us, code 15 with DWA, a step to code 16 at 9.37 us, sequencer in d_cosim
.include benches/harness.inc
.include benches/soc_reference.inc
.include spice/recsdac.sp
.include benches/dut.inc
.model stream d_source(input_file="$ROOT/build/streams/wake.txt")

* RESET AND ENABLE
vrst_n rst_n_source 0 pwl(0 0 200n 0 200.3n {vddd})
rrst_n rst_n_source rst_n 1k
ven en_source 0 pwl(0 0 500n 0 500.3n {vddd})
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

* WAKE releases the outputs 25 clocks after BIAS_REQ, near 5 us. The filter is precharged in WAKE,
* so the output settles by about 7.2 us at ss_cold. The 2 us settled window then ends with the code
* step from 15 to 16 at 9.37 us, and the run stops once the output step can be read 2 us later.
.tran 1n 11.4u 0 1n uic
.control
save v(outp) v(outn) v(xdut.holdp) v(xdut.holdn) v(xdut.p3) v(ready)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(outn) v(xdut.holdp) v(xdut.holdn) v(xdut.p3) v(ready)
.endc
.end
