* safefold front end, pins to latch inputs

.subckt safefold_front vdd vss vinp vinn iref trim0 trim1 trim2 trim3
+ p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n
+ pc0p pc0n pc1p pc1n pc2p pc2n

* bias and reference
xbias vdd vss iref vbn bias_gen
xtrim vdd vss vbn trim0 trim1 trim2 trim3 r24 r0 trim_dac
xladder vss r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 ref_ladder
xfollow vdd vss vbn vinp vinn r12 cm_follower

* folders and interpolation ring
xcore vdd vss vbn vinp vinn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n fine_core

* fine preamps
xpre0 vdd vss vbn s0p s0n p0p p0n preamp
xpre1 vdd vss vbn s1p s1n p1p p1n preamp
xpre2 vdd vss vbn s2p s2n p2p p2n preamp
xpre3 vdd vss vbn s3p s3n p3p p3n preamp
xpre4 vdd vss vbn s4p s4n p4p p4n preamp
xpre5 vdd vss vbn s5p s5n p5p p5n preamp
xpre6 vdd vss vbn s6p s6n p6p p6n preamp
xpre7 vdd vss vbn s7p s7n p7p p7n preamp
xpre8 vdd vss vbn s8p s8n p8p p8n preamp
xpre9 vdd vss vbn s9p s9n p9p p9n preamp
xpre10 vdd vss vbn s10p s10n p10p p10n preamp
xpre11 vdd vss vbn s11p s11n p11p p11n preamp
xpre12 vdd vss vbn s12p s12n p12p p12n preamp
xpre13 vdd vss vbn s13p s13n p13p p13n preamp
xpre14 vdd vss vbn s14p s14n p14p p14n preamp
xpre15 vdd vss vbn s15p s15n p15p p15n preamp

* coarse preamps, C at p = 0 and 64, B at 16 and 48, A at 32
xpre_c vdd vss vbn vinp vinn r4 r20 r20 r4 pc0p pc0n preamp_coarse
xpre_b vdd vss vbn vinp vinn r8 r16 r16 r8 pc1p pc1n preamp_coarse
xpre_a vdd vss vbn vinp vinn r12 r12 pc2p pc2n preamp_coarse_mid

* estimated wire loads
cw_inp vinp vss 80f
cw_inn vinn vss 80f
cw_r4 r4 vss 20f
cw_r8 r8 vss 20f
cw_r12 r12 vss 20f
cw_r16 r16 vss 20f
cw_r20 r20 vss 20f

.ends safefold_front
