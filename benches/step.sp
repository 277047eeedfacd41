recsdac step: code 0, then code 30 from the 21st clock and code 26 from the 57th
.include benches/harness.inc
.include benches/static_control.inc
.include spice/recsdac.sp
.include benches/dut.inc
.model stream d_source(input_file="$ROOT/build/streams/step.txt")

.tran 1n 9.93u 0 1n uic
.control
save v(outp) v(outn) v(xdut.holdp) v(xdut.holdn) v(xdut.p3)
run
let output = v(outp) - v(outn)
meas tran fullscale_v avg output from=8.4776u to=9.1276u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(outn) v(xdut.holdp) v(xdut.holdn) v(xdut.p3)
.endc
.end
