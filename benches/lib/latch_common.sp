* preamp output common modes along the ramp, for the latch bisection, inside .control
let common0 = (v(p0p) + v(p0n)) / 2
let common1 = (v(p1p) + v(p1n)) / 2
let common2 = (v(p2p) + v(p2n)) / 2
let common3 = (v(p3p) + v(p3n)) / 2
let common4 = (v(p4p) + v(p4n)) / 2
let common5 = (v(p5p) + v(p5n)) / 2
let common6 = (v(p6p) + v(p6n)) / 2
let common7 = (v(p7p) + v(p7n)) / 2
let common8 = (v(p8p) + v(p8n)) / 2
let common9 = (v(p9p) + v(p9n)) / 2
let common10 = (v(p10p) + v(p10n)) / 2
let common11 = (v(p11p) + v(p11n)) / 2
let common12 = (v(p12p) + v(p12n)) / 2
let common13 = (v(p13p) + v(p13n)) / 2
let common14 = (v(p14p) + v(p14n)) / 2
let common15 = (v(p15p) + v(p15n)) / 2
let common16 = (v(pc0p) + v(pc0n)) / 2
let common17 = (v(pc1p) + v(pc1n)) / 2
let common18 = (v(pc2p) + v(pc2n)) / 2
wrdata latch_common.dat common0 common1 common2 common3 common4 common5 common6 common7 common8 common9
+ common10 common11 common12 common13 common14 common15 common16 common17 common18
