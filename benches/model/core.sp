Model block run: fine core DC transfer on the ladder taps of code 8

* supply and bias
vdd vdd 0 {vdd}
iref vdd vbn 20u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* differential input at 1.0 V common mode, 50 ohm per side, ramped from -0.8125 to 0.8125 V
vramp vd 0 pwl(0 -0.8125 4.16u 0.8125)
bip sp 0 v = 1.0 + v(vd) / 2
bin sn 0 v = 1.0 - v(vd) / 2
rsp sp vinp 50
rsn sn vinn 50

* ladder taps of code 8 as the ladder block run set them, midpoint included
.include core_taps.sp
vr0 r0 0 {tap0}
vr1 r1 0 {tap1}
vr2 r2 0 {tap2}
vr3 r3 0 {tap3}
vr4 r4 0 {tap4}
vr5 r5 0 {tap5}
vr6 r6 0 {tap6}
vr7 r7 0 {tap7}
vr8 r8 0 {tap8}
vr9 r9 0 {tap9}
vr10 r10 0 {tap10}
vr11 r11 0 {tap11}
vr12 r12 0 {tap12}
vr13 r13 0 {tap13}
vr14 r14 0 {tap14}
vr15 r15 0 {tap15}
vr16 r16 0 {tap16}
vr17 r17 0 {tap17}
vr18 r18 0 {tap18}
vr19 r19 0 {tap19}
vr20 r20 0 {tap20}
vr21 r21 0 {tap21}
vr22 r22 0 {tap22}
vr23 r23 0 {tap23}
vr24 r24 0 {tap24}

xcore vdd 0 vbn vinp vinn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n fine_core

.control
set num_threads=1

* ramp the input by half an LSB every 20 ns
* A DC sweep would solve each point from scratch in signoff's HSPICE mode; the ramp is
* slow enough that the folders lag it by less than 0.01 LSB.
tran 20n 4.16u 0 20n
linearize
let input = v(vd)
let fine0 = v(s0p) - v(s0n)
let fine1 = v(s1p) - v(s1n)
let fine2 = v(s2p) - v(s2n)
let fine3 = v(s3p) - v(s3n)
let fine4 = v(s4p) - v(s4n)
let fine5 = v(s5p) - v(s5n)
let fine6 = v(s6p) - v(s6n)
let fine7 = v(s7p) - v(s7n)
let fine8 = v(s8p) - v(s8n)
let fine9 = v(s9p) - v(s9n)
let fine10 = v(s10p) - v(s10n)
let fine11 = v(s11p) - v(s11n)
let fine12 = v(s12p) - v(s12n)
let fine13 = v(s13p) - v(s13n)
let fine14 = v(s14p) - v(s14n)
let fine15 = v(s15p) - v(s15n)
set wr_singlescale
set wr_vecnames
wrdata core.dat input fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
.endc
.end
