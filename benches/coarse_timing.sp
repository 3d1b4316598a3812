Coarse and fine path timing at full slope: latch-input crossings against the input
* The front end with each preamp loading its latch, held in reset. A slow ramp of the input
* gives each latch input's static crossings; then the beat test's sine, 0.48 V at 96.875 MHz,
* gives the instants at which each latch input crosses zero. tools/coarse_timing.py matches
* each crossing to the instant at which the sine passes that static crossing.
.param code=8

* supply, reference current and trim pins
vdd vdd 0 {vdd}
iref vdd iref 20u
vt0 trim0 0 {vdd * (code % 2)}
vt1 trim1 0 {vdd * (floor(code / 2) % 2)}
vt2 trim2 0 {vdd * (floor(code / 4) % 2)}
vt3 trim3 0 {vdd * (floor(code / 8) % 2)}

* differential input at 1.0 V common mode through 50 ohm per side: the ramp source vd in
* series with the sine source vs, each off while the other runs
vd vd vs_top pwl(0 0 1 0)
vs vs_top 0 sin(0 0 96.875e6)
bp sp 0 v = 1.0 + v(vd) / 2
bn sn 0 v = 1.0 - v(vd) / 2
rsp sp vinp 50
rsn sn vinn 50

.include $ROOT/spice/safefold_front.spice
xdut vdd 0 vinp vinn iref trim0 trim1 trim2 trim3
+ p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n
+ p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n
+ pc0p pc0n pc1p pc1n pc2p pc2n safefold_front

* each preamp loads its latch, held in reset
.include $ROOT/spice/comparator.spice
xlatch0 vdd 0 0 p0p p0n q0 comparator_latch
xlatch1 vdd 0 0 p1p p1n q1 comparator_latch
xlatch2 vdd 0 0 p2p p2n q2 comparator_latch
xlatch3 vdd 0 0 p3p p3n q3 comparator_latch
xlatch4 vdd 0 0 p4p p4n q4 comparator_latch
xlatch5 vdd 0 0 p5p p5n q5 comparator_latch
xlatch6 vdd 0 0 p6p p6n q6 comparator_latch
xlatch7 vdd 0 0 p7p p7n q7 comparator_latch
xlatch8 vdd 0 0 p8p p8n q8 comparator_latch
xlatch9 vdd 0 0 p9p p9n q9 comparator_latch
xlatch10 vdd 0 0 p10p p10n q10 comparator_latch
xlatch11 vdd 0 0 p11p p11n q11 comparator_latch
xlatch12 vdd 0 0 p12p p12n q12 comparator_latch
xlatch13 vdd 0 0 p13p p13n q13 comparator_latch
xlatch14 vdd 0 0 p14p p14n q14 comparator_latch
xlatch15 vdd 0 0 p15p p15n q15 comparator_latch
xlatchc0 vdd 0 0 pc0p pc0n qc0 comparator_latch
xlatchc1 vdd 0 0 pc1p pc1n qc1 comparator_latch
xlatchc2 vdd 0 0 pc2p pc2n qc2 comparator_latch

.control
set num_threads=1

* static crossings: ramp over 35 LSB either side of mid-scale
set outfile = coarse_timing_ramp.dat
let ramp_lo = -0.55
let ramp_hi = 0.55
.include $ROOT/benches/lib/ramp.sp
.include $ROOT/benches/lib/latch_inputs.sp

* the sine from t = 0 for just over two periods, in steps of at most 2 ps
alter @vd[pwl] = [ 0 0 1 0 ]
alter @vs[sin] = [ 0 0.48 96.875e6 ]
tran 2p 22n 0 2p
set outfile = coarse_timing_sine.dat
.include $ROOT/benches/lib/latch_inputs.sp
.endc
.end
