* fine core

.subckt fine_core vdd vss vbn vinp vinn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n

* folder A, folds every 16 LSB from p = -16 to 80
xfa vdd vss vbn vinp vinn r0 r4 r8 r12 r16 r20 r24
+ r24 r20 r16 r12 r8 r4 r0 fap fan folder_a

* folder B, folds from p = -12 to 68
xfb vdd vss vbn vinp vinn r1 r5 r9 r13 r17 r21
+ r23 r19 r15 r11 r7 r3 fbp fbn folder

* folder C, folds from p = -8 to 72
xfc vdd vss vbn vinp vinn r2 r6 r10 r14 r18 r22
+ r22 r18 r14 r10 r6 r2 fcp fcn folder

* folder D, folds from p = -4 to 76
xfd vdd vss vbn vinp vinn r3 r7 r11 r15 r19 r23
+ r21 r17 r13 r9 r5 r1 fdp fdn folder

* interpolation ring and the series resistors to the preamps
xring vss fap fan fbp fbn fcp fcn fdp fdn s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n interp_ladder

.ends fine_core
