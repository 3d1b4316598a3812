Beat test of the whole macro at every phase of the input against the clock
* 249 input cycles in 512 samples at 200 MS/s: the samples take 512 phases of the input,
* 0.703125 degrees apart, so that eight fall in each 5.625-degree spacing of the 64
* phases that the 96.875 MHz beat test takes. The frequency is 0.4% above the beat test's.
.param code=8
.param amplitude=0.48
.param frequency=97.265625e6
.param phase_deg=0
.param delay=0
.include $ROOT/benches/lib/macro_tran.sp
.control
set num_threads=1
option klu
save code0 code1 code2 code3 code4 code5 ovf unf

* 516 rows 5 ns apart: 512 samples after two cycles of reset and two of latency
tran 5n 2575n
linearize code0 code1 code2 code3 code4 code5 ovf unf
set wr_singlescale
set wr_vecnames
wrdata beat_phases.dat code0 code1 code2 code3 code4 code5 ovf unf
.endc
.end
