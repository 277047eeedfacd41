recsdac tone: 0 dBFS 20 kHz through the whole chain
.include benches/harness.inc
.include benches/static_control.inc
.include spice/recsdac.sp
.include benches/dut.inc
.model stream d_source(input_file="$ROOT/build/streams/tone20k.txt")

.tran 1n 16u 0 1n uic
.control
save v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(outn)
.endc
.end
