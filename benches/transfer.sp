DC transfer of the analog path
.param code=8
.include $ROOT/benches/lib/macro_dc.sp
.control
set num_threads=1
* sweep 1/25 LSB steps from -0.56 V to 0.56 V
dc vd -0.56 0.56 0.625m
.include $ROOT/benches/lib/latch_inputs.sp
.endc
.end
