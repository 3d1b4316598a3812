DC transfer before trim, one mismatch sample
.param code=8
.include $ROOT/benches/lib/macro_dc.sp
.control
set num_threads=1
set outfile = transfer.dat

* sweep in 1/5 LSB steps from -0.65 V to 0.65 V
dc vd -0.65 0.65 3.125m
.include $ROOT/benches/lib/latch_inputs.sp
.endc
.end
