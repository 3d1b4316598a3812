Coherent record of the whole macro near Nyquist
.param code=8
.param amplitude=0.45
.param frequency=98.4375e6
.param phase_deg=0
.param delay=0
.include $ROOT/benches/lib/macro_tran.sp
.control
set num_threads=1

* Solve with KLU, about a fifth faster on this circuit than the default solver
option klu
save code0 code1 code2 code3 code4 code5 ovf unf

* 128 samples (63 input cycles) after two cycles of reset and two of latency
tran 5n 655n
linearize code0 code1 code2 code3 code4 code5 ovf unf
set wr_singlescale
set wr_vecnames
wrdata sndr_record.dat code0 code1 code2 code3 code4 code5 ovf unf
.endc
.end
