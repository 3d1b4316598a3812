Model block run: tap bandwidths with the preamp and latch loads

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbn bias_gen

* differential input through 50 ohm per side
vsp sp 0 dc 1.0 ac 0.5
vsn sn 0 dc 1.0 ac 0.5 180
rsp sp vinp 50
rsn sn vinn 50

* ladder taps, 4 LSB apart from p = -16
vr0 r0 0 {1.0 + -48 * 7.8125m}
vr1 r1 0 {1.0 + -44 * 7.8125m}
vr2 r2 0 {1.0 + -40 * 7.8125m}
vr3 r3 0 {1.0 + -36 * 7.8125m}
vr4 r4 0 {1.0 + -32 * 7.8125m}
vr5 r5 0 {1.0 + -28 * 7.8125m}
vr6 r6 0 {1.0 + -24 * 7.8125m}
vr7 r7 0 {1.0 + -20 * 7.8125m}
vr8 r8 0 {1.0 + -16 * 7.8125m}
vr9 r9 0 {1.0 + -12 * 7.8125m}
vr10 r10 0 {1.0 + -8 * 7.8125m}
vr11 r11 0 {1.0 + -4 * 7.8125m}
vr12 r12 0 {1.0 + 0 * 7.8125m}
vr13 r13 0 {1.0 + 4 * 7.8125m}
vr14 r14 0 {1.0 + 8 * 7.8125m}
vr15 r15 0 {1.0 + 12 * 7.8125m}
vr16 r16 0 {1.0 + 16 * 7.8125m}
vr17 r17 0 {1.0 + 20 * 7.8125m}
vr18 r18 0 {1.0 + 24 * 7.8125m}
vr19 r19 0 {1.0 + 28 * 7.8125m}
vr20 r20 0 {1.0 + 32 * 7.8125m}
vr21 r21 0 {1.0 + 36 * 7.8125m}
vr22 r22 0 {1.0 + 40 * 7.8125m}
vr23 r23 0 {1.0 + 44 * 7.8125m}
vr24 r24 0 {1.0 + 48 * 7.8125m}

xcore vdd 0 vbn vinp vinn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n fine_core

* the fine preamp on every tap, each loading its latch, held in reset
.include $ROOT/spice/comparator.spice
xpre0 vdd 0 vbn s0p s0n a0p a0n preamp
xlatch0 vdd 0 0 a0p a0n q0 comparator_latch
xpre1 vdd 0 vbn s1p s1n a1p a1n preamp
xlatch1 vdd 0 0 a1p a1n q1 comparator_latch
xpre2 vdd 0 vbn s2p s2n a2p a2n preamp
xlatch2 vdd 0 0 a2p a2n q2 comparator_latch
xpre3 vdd 0 vbn s3p s3n a3p a3n preamp
xlatch3 vdd 0 0 a3p a3n q3 comparator_latch
xpre4 vdd 0 vbn s4p s4n a4p a4n preamp
xlatch4 vdd 0 0 a4p a4n q4 comparator_latch
xpre5 vdd 0 vbn s5p s5n a5p a5n preamp
xlatch5 vdd 0 0 a5p a5n q5 comparator_latch
xpre6 vdd 0 vbn s6p s6n a6p a6n preamp
xlatch6 vdd 0 0 a6p a6n q6 comparator_latch
xpre7 vdd 0 vbn s7p s7n a7p a7n preamp
xlatch7 vdd 0 0 a7p a7n q7 comparator_latch
xpre8 vdd 0 vbn s8p s8n a8p a8n preamp
xlatch8 vdd 0 0 a8p a8n q8 comparator_latch
xpre9 vdd 0 vbn s9p s9n a9p a9n preamp
xlatch9 vdd 0 0 a9p a9n q9 comparator_latch
xpre10 vdd 0 vbn s10p s10n a10p a10n preamp
xlatch10 vdd 0 0 a10p a10n q10 comparator_latch
xpre11 vdd 0 vbn s11p s11n a11p a11n preamp
xlatch11 vdd 0 0 a11p a11n q11 comparator_latch
xpre12 vdd 0 vbn s12p s12n a12p a12n preamp
xlatch12 vdd 0 0 a12p a12n q12 comparator_latch
xpre13 vdd 0 vbn s13p s13n a13p a13n preamp
xlatch13 vdd 0 0 a13p a13n q13 comparator_latch
xpre14 vdd 0 vbn s14p s14n a14p a14n preamp
xlatch14 vdd 0 0 a14p a14n q14 comparator_latch
xpre15 vdd 0 vbn s15p s15n a15p a15n preamp
xlatch15 vdd 0 0 a15p a15n q15 comparator_latch

.control
set num_threads=1

* Solve with KLU, a quarter faster here than the default solver, with the same figures
option klu
echo "name value" > pole.dat

* input network, and the preamp output common mode, at mid-scale
op
let common = (v(a0p) + v(a0n)) / 2
echo "preamp_common_v $&common" >> pole.dat
destroy

* AC at the crossing of each tap S(m) at p = 32 + m; points 20 and 40 are 100 MHz and 1 GHz
foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vd = $m * 15.625m
  let vp = 1.0 + vd / 2
  let vn = 1.0 - vd / 2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  ac dec 20 10Meg 10G
  let omega = 2 * pi * real(frequency[20])
  let fold = (v(s{$m}p) - v(s{$m}n)) / (v(vinp) - v(vinn))
  let pre = (v(a{$m}p) - v(a{$m}n)) / (v(s{$m}p) - v(s{$m}n))
  let input = (v(vinp) - v(vinn)) / (v(sp) - v(sn))
  let fold_gain = real(fold[0])
  let fold_delay = -1e12 * cph(fold)[20] / omega
  let pre_gain = real(pre[0])
  let pre_delay = -1e12 * cph(pre)[20] / omega
  let input_delay = -1e12 * cph(input)[20] / omega
  let fold_loss = db(abs(fold[40]) / abs(fold[0]))
  echo "fold_gain$m $&fold_gain" >> pole.dat
  echo "fold_delay_ps$m $&fold_delay" >> pole.dat
  echo "fold_loss_db_1ghz$m $&fold_loss" >> pole.dat
  echo "preamp_gain$m $&pre_gain" >> pole.dat
  echo "preamp_delay_ps$m $&pre_delay" >> pole.dat
  if $m eq 0
    echo "input_delay_ps $&input_delay" >> pole.dat
  end
  destroy
end
.endc
.end
