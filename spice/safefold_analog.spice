* safefold analog path

.subckt safefold_analog vdd vss vinp vinn iref trim0 trim1 trim2 trim3 clk clk_enc
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2

xfront vdd vss vinp vinn iref trim0 trim1 trim2 trim3
+ p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n
+ pc0p pc0n pc1p pc1n pc2p pc2n safefold_front

* latches
xlatch0 vdd vss clk_cmp p0p p0n fine0 comparator_latch
xlatch1 vdd vss clk_cmp p1p p1n fine1 comparator_latch
xlatch2 vdd vss clk_cmp p2p p2n fine2 comparator_latch
xlatch3 vdd vss clk_cmp p3p p3n fine3 comparator_latch
xlatch4 vdd vss clk_cmp p4p p4n fine4 comparator_latch
xlatch5 vdd vss clk_cmp p5p p5n fine5 comparator_latch
xlatch6 vdd vss clk_cmp p6p p6n fine6 comparator_latch
xlatch7 vdd vss clk_cmp p7p p7n fine7 comparator_latch
xlatch8 vdd vss clk_cmp p8p p8n fine8 comparator_latch
xlatch9 vdd vss clk_cmp p9p p9n fine9 comparator_latch
xlatch10 vdd vss clk_cmp p10p p10n fine10 comparator_latch
xlatch11 vdd vss clk_cmp p11p p11n fine11 comparator_latch
xlatch12 vdd vss clk_cmp p12p p12n fine12 comparator_latch
xlatch13 vdd vss clk_cmp p13p p13n fine13 comparator_latch
xlatch14 vdd vss clk_cmp p14p p14n fine14 comparator_latch
xlatch15 vdd vss clk_cmp p15p p15n fine15 comparator_latch
xlatch_c0 vdd vss clk_cmp pc0p pc0n coarse0 comparator_latch
xlatch_c1 vdd vss clk_cmp pc1p pc1n coarse1 comparator_latch
xlatch_c2 vdd vss clk_cmp pc2p pc2n coarse2 comparator_latch

* clock
xclock vdd vss clk clk_cmp clk_enc clock_buffer

* estimated wire loads, clock spine to 19 latches and encoder clock
cw_clk clk_cmp vss 120f
cw_enc clk_enc vss 30f

.ends safefold_analog
