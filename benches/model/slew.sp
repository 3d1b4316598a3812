Model block run: latch-input crossings of the front end at full input slope
.param code=8

* supply, reference current and trim pins
vdd vdd 0 {vdd}
iref vdd iref 20u
vt0 trim0 0 {vdd * (code % 2)}
vt1 trim1 0 {vdd * (floor(code / 2) % 2)}
vt2 trim2 0 {vdd * (floor(code / 4) % 2)}
vt3 trim3 0 {vdd * (floor(code / 8) % 2)}

* the beat test's sine, 0.48 V at 96.875 MHz, at 1.0 V common mode through 50 ohm per side
vsp sp 0 sin(1.0 0.24 96.875e6)
vsn sn 0 sin(1.0 -0.24 96.875e6)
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

* one and a half input periods in 2 ps rows, the first half period to settle
tran 2p 17n 0 10p
linearize
let source = v(sp) - v(sn)
let fine0 = v(p0p) - v(p0n)
let fine1 = v(p1p) - v(p1n)
let fine2 = v(p2p) - v(p2n)
let fine3 = v(p3p) - v(p3n)
let fine4 = v(p4p) - v(p4n)
let fine5 = v(p5p) - v(p5n)
let fine6 = v(p6p) - v(p6n)
let fine7 = v(p7p) - v(p7n)
let fine8 = v(p8p) - v(p8n)
let fine9 = v(p9p) - v(p9n)
let fine10 = v(p10p) - v(p10n)
let fine11 = v(p11p) - v(p11n)
let fine12 = v(p12p) - v(p12n)
let fine13 = v(p13p) - v(p13n)
let fine14 = v(p14p) - v(p14n)
let fine15 = v(p15p) - v(p15n)
let coarse0 = v(pc0p) - v(pc0n)
let coarse1 = v(pc1p) - v(pc1n)
let coarse2 = v(pc2p) - v(pc2n)
set wr_singlescale
set wr_vecnames
wrdata slew.dat source fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2
.endc
.end
