* safefold analog path

.subckt safefold_analog vdd vss vinp vinn iref trim0 trim1 trim2 trim3 clk clk_enc fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2

* bias and reference
xbias vdd vss iref vbn bias_gen
xtrim vdd vss vbn trim0 trim1 trim2 trim3 r24 r0 trim_dac
xladder vss r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 ref_ladder
xfollow vdd vss vbn vinp vinn r12 cm_follower

* fine path
xcore vdd vss vbn vinp vinn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n fine_core
xfine0 vdd vss vbn clk_cmp s0p s0n fine0 comparator
xfine1 vdd vss vbn clk_cmp s1p s1n fine1 comparator
xfine2 vdd vss vbn clk_cmp s2p s2n fine2 comparator
xfine3 vdd vss vbn clk_cmp s3p s3n fine3 comparator
xfine4 vdd vss vbn clk_cmp s4p s4n fine4 comparator
xfine5 vdd vss vbn clk_cmp s5p s5n fine5 comparator
xfine6 vdd vss vbn clk_cmp s6p s6n fine6 comparator
xfine7 vdd vss vbn clk_cmp s7p s7n fine7 comparator
xfine8 vdd vss vbn clk_cmp s8p s8n fine8 comparator
xfine9 vdd vss vbn clk_cmp s9p s9n fine9 comparator
xfine10 vdd vss vbn clk_cmp s10p s10n fine10 comparator
xfine11 vdd vss vbn clk_cmp s11p s11n fine11 comparator
xfine12 vdd vss vbn clk_cmp s12p s12n fine12 comparator
xfine13 vdd vss vbn clk_cmp s13p s13n fine13 comparator
xfine14 vdd vss vbn clk_cmp s14p s14n fine14 comparator
xfine15 vdd vss vbn clk_cmp s15p s15n fine15 comparator

* coarse comparators, A at p = 32, B at 16 and 48, C at 0 and 64
xcoarse_a vdd vss vbn clk_cmp vinp vinn r12 r12 coarse2 comparator_coarse_mid
xcoarse_b vdd vss vbn clk_cmp vinp vinn r8 r16 r16 r8 coarse1 comparator_coarse
xcoarse_c vdd vss vbn clk_cmp vinp vinn r4 r20 r20 r4 coarse0 comparator_coarse

* clock
xclock vdd vss clk clk_cmp clk_enc clock_buffer

* estimated wire loads
cw_clk clk_cmp vss 120f
cw_enc clk_enc vss 30f
cw_inp vinp vss 80f
cw_inn vinn vss 80f
cw_r4 r4 vss 20f
cw_r8 r8 vss 20f
cw_r12 r12 vss 20f
cw_r16 r16 vss 20f
cw_r20 r20 vss 20f

.ends safefold_analog
