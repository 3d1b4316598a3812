Full scale against trim code and temperature
.param code=8
.include $ROOT/benches/lib/macro_dc.sp
.control
set num_threads=1

* code 8 at 27 C, then -20 C and 85 C
set outfile = trim_nominal.dat
dc vd -0.8 0.8 3.125m
.include $ROOT/benches/lib/latch_inputs.sp
option temp=-20
set outfile = trim_cold.dat
dc vd -0.8 0.8 3.125m
.include $ROOT/benches/lib/latch_inputs.sp
option temp=85
set outfile = trim_hot.dat
dc vd -0.8 0.8 3.125m
.include $ROOT/benches/lib/latch_inputs.sp

* codes 0 and 15 at 27 C for the mid-scale shift, set at the trim pins
option temp=27
let high = v(vdd)[0]
set high_level = "$&high"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
set outfile = trim_code0.dat
dc vd -0.8 0.8 3.125m
.include $ROOT/benches/lib/latch_inputs.sp
alter vt0 dc = $high_level
alter vt1 dc = $high_level
alter vt2 dc = $high_level
alter vt3 dc = $high_level
set outfile = trim_code15.dat
dc vd -0.8 0.8 3.125m
.include $ROOT/benches/lib/latch_inputs.sp
.endc
.end
