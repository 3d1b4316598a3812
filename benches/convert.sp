Conversion of a 115% sine by the whole macro
.param code=8
.param amplitude=0.575
.param frequency=31.25e6
.param phase_deg=0
.param delay=0
.include $ROOT/benches/lib/macro_tran.sp
.control
set num_threads=1

* Solve with KLU, about a fifth faster on this circuit than the default solver
option klu
save code0 code1 code2 code3 code4 code5 ovf unf

* 32 judged samples (5 input cycles) after two cycles of reset and two of latency; the row
* counts gross errors only, so a short record serves
tran 5n 185n
linearize code0 code1 code2 code3 code4 code5 ovf unf
set wr_singlescale
set wr_vecnames
wrdata convert.dat code0 code1 code2 code3 code4 code5 ovf unf
.endc
.end
