Latch offsets by bisection at the preamps' output common mode
.param code=8
vdd vdd 0 {vdd}
.include $ROOT/benches/lib/latch_stages.sp
.control
set num_threads=1
option noinit

* take the preamp common modes that the sweep wrote, then bisect
setplot const
let latch_common = vector(19)
let latch_supply = 0
.include latch_common.sp
.include $ROOT/benches/lib/latch_offsets.sp
.endc
.end
