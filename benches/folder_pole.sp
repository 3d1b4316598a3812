fine core gain, time constant and tap skew with the preamp loads

* supply and bias
vdd vdd 0 {vdd}
vcore vdd vddc 0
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

xcore vddc 0 vbn vinp vinn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n fine_core

* the real fine preamp on every tap; its latch gates are left off
xload0 vdd 0 vbn s0p s0n pre0p pre0n preamp
xload1 vdd 0 vbn s1p s1n pre1p pre1n preamp
xload2 vdd 0 vbn s2p s2n pre2p pre2n preamp
xload3 vdd 0 vbn s3p s3n pre3p pre3n preamp
xload4 vdd 0 vbn s4p s4n pre4p pre4n preamp
xload5 vdd 0 vbn s5p s5n pre5p pre5n preamp
xload6 vdd 0 vbn s6p s6n pre6p pre6n preamp
xload7 vdd 0 vbn s7p s7n pre7p pre7n preamp
xload8 vdd 0 vbn s8p s8n pre8p pre8n preamp
xload9 vdd 0 vbn s9p s9n pre9p pre9n preamp
xload10 vdd 0 vbn s10p s10n pre10p pre10n preamp
xload11 vdd 0 vbn s11p s11n pre11p pre11n preamp
xload12 vdd 0 vbn s12p s12n pre12p pre12n preamp
xload13 vdd 0 vbn s13p s13n pre13p pre13n preamp
xload14 vdd 0 vbn s14p s14n pre14p pre14n preamp
xload15 vdd 0 vbn s15p s15n pre15p pre15n preamp

.control
set num_threads=1
let tau_max = 0
let gain_min = 100
let delay_min = 1e6
let delay_max = -1
let checked = 0

* run AC at the crossing of each tap S(m) at p = 32 + m
foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vd = $m * 15.625m
  let vp = 1.0 + vd / 2
  let vn = 1.0 - vd / 2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  ac dec 40 10Meg 100G
  let h = (v(s{$m}p) - v(s{$m}n)) / (v(vinp) - v(vinn))
  let mag = abs(h)
  let freq = real(frequency)
  let gain = mag[0]
  let edge = gain / sqrt(2)
  let k = 0
  let last = length(mag) - 1
  while (mag[k] gt edge) and (k lt last)
    let k = k + 1
  end

  * skip a tap whose response never falls below its half-power level
  if (k gt 0) and (mag[k] le edge)
    let km = k - 1
    let f3 = freq[km] * exp(ln(freq[k] / freq[km]) * (mag[km] - edge) / (mag[km] - mag[k]))
    let tau = 1e12 / (2 * pi * f3)

    * take the phase delay at 100 MHz, the 40th point
    let delay = -1e12 * cph(h)[40] / (2 * pi * freq[40])
    let sign = real(h)[0]
    echo "gain_s{$m} = $&gain"
    echo "tau_s{$m}_ps = $&tau"
    echo "delay_s{$m}_ps = $&delay"
    if sign le 0
      echo "S$m has the wrong sign at its crossing"
    else
      let checked = checked + 1
    end
    if tau gt tau_max
      let tau_max = tau
    end
    if gain lt gain_min
      let gain_min = gain
    end
    if delay lt delay_min
      let delay_min = delay
    end
    if delay gt delay_max
      let delay_max = delay
    end
  else
    echo "S$m: no half-power point below 100 GHz"
  end

  * find the input capacitance per side from the current into vinp at 100 MHz
  if $m eq 0
    let cin = imag(i(vsp) / v(vinp)) / (2 * pi * freq)
    let cin_ff = -1e15 * cin[40]
    echo "input_cap_ff = $&cin_ff"
  end
end

* leave every summary unset when a tap was not measured
if checked eq 16
  let skew = delay_max - delay_min
  echo "gain_min = $&gain_min"
  echo "tau_max_ps = $&tau_max"
  echo "tap_skew_ps = $&skew"
else
  echo "only $&checked of 16 taps measured"
end
.endc
.end
