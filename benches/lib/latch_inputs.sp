* latch inputs of the 19 comparators for the transfer measurement, inside .control after a dc sweep of vd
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
wrdata $outfile fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2
