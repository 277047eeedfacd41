recsdac glitch: code 24, hold gates on P3
.include benches/harness.inc
.include benches/static_control.inc
.include spice/recsdac.sp
.include benches/dut.inc
.model stream d_source(input_file="$ROOT/build/streams/code24.txt")

.tran 1n 3u 0 1n uic
.control
save v(xdut.folp) v(xdut.foln) v(xdut.p2) v(xdut.p3)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.folp) v(xdut.foln) v(xdut.p2) v(xdut.p3)
.endc
.end
