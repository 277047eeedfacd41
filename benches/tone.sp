recsdac tone: 0 dBFS 20 kHz through the whole chain
.include benches/harness.inc
.include benches/static_control.inc
.include spice/recsdac.sp
.include benches/dut.inc
.model stream d_source(input_file="$ROOT/build/streams/tone20k.txt")

* The fit reads the output from 5 us, after start-up and the filter's settling at tt. Fits that end
* anywhere between 11 and 16 us agree within 0.012 Vpp and 0.5 dB.
.tran 1n 11u 0 1n uic
.control
save v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(outn)
.endc
.end
