fine core crossings at full input slope


* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbn bias_gen

* input: a slow ramp of p for the static crossings, then p = 32 plus a 96.875 MHz sine at
* 96% of full scale; vramp_on and vsine_on select which
vpos pos 0 0
vramp ramp 0 pwl(0 6 5.6u 62)
vramp_on ramp_on 0 1
vsine_on sine_on 0 0
bip sp 0 v = 1.0 + (v(pos) + v(ramp) * v(ramp_on) - 32) * 7.8125m + 0.24 * sin(2 * pi * 96.875e6 * time) * v(sine_on)
bin sn 0 v = 1.0 - (v(pos) + v(ramp) * v(ramp_on) - 32) * 7.8125m - 0.24 * sin(2 * pi * 96.875e6 * time) * v(sine_on)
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
let lsb = 15.625m
let amp = 0.48 / lsb
let omega = 2 * pi * 96.875e6
let period = 1 / 96.875e6

* find the static crossings from p = 12 to 56 on a ramp of a tenth of an LSB every 10 ns
* A DC sweep would solve each point from scratch in signoff's HSPICE mode; the ramp is
* slow enough that the taps lag it by less than 0.01 LSB.
let dc_crossing = vector(64) * 0
tran 10n 5.6u 0 10n
linearize
let pos = v(ramp)
let last = length(pos) - 1
let lastm1 = last - 1
let pa = pos[0,$&lastm1]
let pb = pos[1,$&last]
foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sig = v(s{$m}p) - v(s{$m}n)
  let sa = sig[0,$&lastm1]
  let sb = sig[1,$&last]
  let flip = sa * sb lt 0
  let cx = flip * (pa + (pb - pa) * sa / (sa - sb + 1 - flip))
  let x0 = $m
  while x0 le 56
    if x0 ge 12
      let lo = (x0 - 10) * 10
      let hi = lo + 79
      let count = mean(flip[$&lo,$&hi]) * 80
      if count eq 1
        let dc_crossing[x0] = mean(cx[$&lo,$&hi]) * 80
      else
        echo "no single static crossing near p = $&x0: $&count found"
      end
    end
    let x0 = x0 + 16
  end
end

* run two periods of the sine and resample on a 2 ps grid
alter vpos dc = 32
alter vramp_on dc = 0
alter vsine_on dc = 1
tran 2p 21n 0 5p
linearize
let t = time
let last = length(t) - 1
let lastm1 = last - 1
let ta = t[0,$&lastm1]
let tb = t[1,$&last]

* measure each crossing's delay, in the second period, from the gate voltage passing its DC crossing
let pgate = 32 + (v(vinp) - v(vinn)) / lsb
let delays = vector(128) * 0
let slopes = vector(128) * 0
let where = vector(128) * 0
let count_all = 0
let err32 = 0
foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sig = v(s{$m}p) - v(s{$m}n)
  let sa = sig[0,$&lastm1]
  let sb = sig[1,$&last]
  let flip = sa * sb lt 0
  let tx = flip * (ta + (tb - ta) * sa / (sa - sb + 1 - flip))
  let x0 = $m
  while x0 le 56
    if x0 ge 12
      let pin = pgate - dc_crossing[x0]
      let pia = pin[0,$&lastm1]
      let pib = pin[1,$&last]
      let pflip = pia * pib lt 0
      let px = pflip * (ta + (tb - ta) * pia / (pia - pib + 1 - pflip))
      foreach dir 1 -1
        let ratio = (x0 - 32) / amp
        let phase = atan(ratio / sqrt(1 - ratio * ratio))
        if $dir eq -1
          let phase = pi - phase
        end
        let tin = period + phase / omega
        let lo = floor((tin - 0.1n) / 2p)
        let hi = lo + 350
        let n = mean(flip[$&lo,$&hi]) * 351
        let lo_in = floor((tin - 0.1n) / 2p)
        let hi_in = lo_in + 150
        let n_in = mean(pflip[$&lo_in,$&hi_in]) * 151
        if n eq 1
          if n_in eq 1
            let tcross = mean(tx[$&lo,$&hi]) * 351
            let tpass = mean(px[$&lo_in,$&hi_in]) * 151
            let delays[count_all] = tcross - tpass
            let slopes[count_all] = amp * omega * cos(omega * (tpass - period))
            let where[count_all] = x0
            let count_all = count_all + 1
          end
        else
          echo "S$m near p = $&x0 crossed $&n times in its window"
        end
      end
    end
    let x0 = x0 + 16
  end
end
echo "dynamic_crossings = $&count_all"

* remove the common delay and express what is left as input position
let used = count_all - 1
let dmean = mean(delays[0,$&used])
let worst = 0
let dmin = 1
let dmax = 0
let d32 = 0
let dnext = 0
let k = 0
while k lt count_all
  let err = slopes[k] * (delays[k] - dmean)
  let wk = where[k]
  let dps = delays[k] / 1p
  echo "crossing at p $&wk: delay $&dps ps, error $&err LSB"
  if abs(err) gt worst
    let worst = abs(err)
  end
  if delays[k] lt dmin
    let dmin = delays[k]
  end
  if delays[k] gt dmax
    let dmax = delays[k]
  end
  if wk eq 32
    let d32 = d32 + delays[k] / 2
    let err32 = abs(err) / 2 + err32
  end
  if (wk eq 28) + (wk eq 36)
    let dnext = dnext + delays[k] / 4
  end
  let k = k + 1
end
let dmean_ps = dmean / 1p
let spread_ps = (dmax - dmin) / 1p
let peak_slope = amp * omega
let offset_a = (d32 - dnext) * peak_slope
echo "delay_mean_ps = $&dmean_ps"
echo "delay_spread_ps = $&spread_ps"
echo "slew_error_max_lsb = $&worst"
echo "slew_error_p32_lsb = $&err32"
echo "folder_a_slew_offset_lsb = $&offset_a"
.endc
.end
