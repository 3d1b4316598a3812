DC transfer of the analog path
.param code=8
.include $ROOT/benches/lib/macro_dc.sp
.control
set num_threads=1
set outfile = transfer.dat

* ramp 42 LSB either side of mid-scale, sampled in half-LSB steps
let ramp_lo = -0.65625
let ramp_hi = 0.65625
.include $ROOT/benches/lib/ramp.sp
.include $ROOT/benches/lib/latch_inputs.sp
.include $ROOT/benches/lib/latch_common.sp
.endc
.end
