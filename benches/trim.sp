Full scale with the picked trim code against supply and temperature
* scripts/trimmed_bench.sh sets the picked code and the full scales that the
* procedure measured at 27 C and 1.8 V, which place the windows.
.param code=8 trim_scale=1.0 untrimmed_scale=1.0
.csparam picked_scale = {trim_scale}
.csparam plain_scale = {untrimmed_scale}
.csparam supply = {vdd}
.include $ROOT/benches/lib/macro_dc.sp
.control
set num_threads=1

* Keep the window edges in variables, because a vector made by let belongs to the
* plot of the analysis that follows it.
let edge = 31 * picked_scale / 64
set picked = "$&edge"
let edge = 31 * plain_scale / 64
set plain = "$&edge"

* picked code at the run's supply and 27 C
set outfile = trim_picked_low.dat
let ramp_lo = -$picked - 0.0234375
let ramp_hi = -$picked + 0.0234375
.include $ROOT/benches/lib/ramp.sp
.include $ROOT/benches/lib/latch_inputs.sp
set outfile = trim_picked_high.dat
let ramp_lo = $picked - 0.0234375
let ramp_hi = $picked + 0.0234375
.include $ROOT/benches/lib/ramp.sp
.include $ROOT/benches/lib/latch_inputs.sp

* picked code at -20 C and 85 C, in windows wide enough for a 6% drift
option temp=-20
set outfile = trim_cold_low.dat
let ramp_lo = -$picked - 0.03125
let ramp_hi = -$picked + 0.03125
.include $ROOT/benches/lib/ramp.sp
.include $ROOT/benches/lib/latch_inputs.sp
set outfile = trim_cold_high.dat
let ramp_lo = $picked - 0.03125
let ramp_hi = $picked + 0.03125
.include $ROOT/benches/lib/ramp.sp
.include $ROOT/benches/lib/latch_inputs.sp
option temp=85
set outfile = trim_hot_low.dat
let ramp_lo = -$picked - 0.03125
let ramp_hi = -$picked + 0.03125
.include $ROOT/benches/lib/ramp.sp
.include $ROOT/benches/lib/latch_inputs.sp
set outfile = trim_hot_high.dat
let ramp_lo = $picked - 0.03125
let ramp_hi = $picked + 0.03125
.include $ROOT/benches/lib/ramp.sp
.include $ROOT/benches/lib/latch_inputs.sp
option temp=27

* code 8 at the run's supply, untrimmed
alterparam code=8
reset
set outfile = trim_plain_low.dat
let ramp_lo = -$plain - 0.0234375
let ramp_hi = -$plain + 0.0234375
.include $ROOT/benches/lib/ramp.sp
.include $ROOT/benches/lib/latch_inputs.sp
set outfile = trim_plain_high.dat
let ramp_lo = $plain - 0.0234375
let ramp_hi = $plain + 0.0234375
.include $ROOT/benches/lib/ramp.sp
.include $ROOT/benches/lib/latch_inputs.sp

* mid-scale edge at codes 0 and 15, at 1.8 V only, where code 15 keeps the trim source saturated
if abs(supply - 1.8) lt 0.001
  alterparam code=0
  reset
  set outfile = trim_mid0.dat
  let ramp_lo = -0.015625
  let ramp_hi = 0.015625
  .include $ROOT/benches/lib/ramp.sp
  .include $ROOT/benches/lib/latch_inputs.sp
  alterparam code=15
  reset
  set outfile = trim_mid15.dat
  let ramp_lo = -0.015625
  let ramp_hi = 0.015625
  .include $ROOT/benches/lib/ramp.sp
  .include $ROOT/benches/lib/latch_inputs.sp
end
.endc
.end
