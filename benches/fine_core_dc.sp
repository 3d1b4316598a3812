fine core DC crossings

* supply and bias
vdd vdd 0 {vdd}
vcore vdd vddc 0
* the bias diode of bias_gen, in the bench so that it needs no other cell
iref vdd vbn 20u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* input at position p, common mode 1.0 V, 50 ohm per side, ramped from p = -20 to 84
vpos pos 0 pwl(0 -20 4.16u 84)
bip sp 0 v = 1.0 + (v(pos) - 32) * 7.8125m
bin sn 0 v = 1.0 - (v(pos) - 32) * 7.8125m
rsp sp vinp 50
rsn sn vinn 50

* ideal ladder taps, 4 LSB apart from p = -16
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

.control
set num_threads=1

* keep the taps and the core current
save v(pos) i(vcore) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(s7p) v(s7n) v(s8p) v(s8n) v(s9p) v(s9n) v(s10p) v(s10n) v(s11p) v(s11n) v(s12p) v(s12n) v(s13p) v(s13n) v(s14p) v(s14n) v(s15p) v(s15n)

* ramp p by half an LSB every 20 ns and interpolate the crossings
* A DC sweep would solve each point from scratch in signoff's HSPICE mode; the ramp is
* slow enough that the folders lag it by less than 0.01 LSB.
tran 20n 4.16u 0 20n
linearize
let lsb = 15.625m
let pos = v(pos)
let last = length(pos) - 1
let lastm1 = last - 1
let pa = pos[0,$&lastm1]
let pb = pos[1,$&last]
let crossings = vector(81) * 0
let nominal = vector(81) * 0
let by_place = vector(81) * 0
let found = 0
let bad = 0
let wrong_sign = 0

* find each crossing from p = -8 to 72 in a window of 8 LSB around its nominal place, and
* check in range that S(m) is positive just above m + 32i and negative just above m + 16 + 32i
foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sig = v(s{$m}p) - v(s{$m}n)
  let sa = sig[0,$&lastm1]
  let sb = sig[1,$&last]
  let flip = sa * sb lt 0
  let cx = flip * (pa + (pb - pa) * sa / (sa - sb + 1 - flip))
  let x0 = $m - 16
  while x0 le 72
    if x0 ge -8
      let lo = (x0 + 16) * 2
      let hi = lo + 15
      let count = mean(flip[$&lo,$&hi]) * 16
      if count eq 1
        let crossings[found] = mean(cx[$&lo,$&hi]) * 16
        let nominal[found] = x0
        let by_place[$&x0 + 8] = crossings[found]
        let found = found + 1
      else
        let bad = bad + 1
        echo "no single crossing of S$m near p = $&x0: $&count found"
      end
      let half = (x0 - $m) / 16
      let expect = 1 - 2 * (half - 2 * floor(half / 2))
      let after = sig[$&lo + 12]
      if ((x0 ge 0) and (x0 le 64)) and (after * expect le 0)
        let wrong_sign = wrong_sign + 1
        echo "S$m has the wrong sign at p = $&x0 + 2"
      end
    end
    let x0 = x0 + 16
  end
end
echo "crossings_found = $&found"
echo "crossing_windows_bad = $&bad"
echo "polarity_errors = $&wrong_sign"

* count crossings out of order from p = -8 to 72, which the encoder would read as a reversal
if found eq 81
  let reversed = 0
  let k = 0
  while k lt 80
    if by_place[k + 1] le by_place[k]
      let reversed = reversed + 1
    end
    let k = k + 1
  end
  echo "order_errors = $&reversed"
end

* leave the line unset when a crossing is missing
if found eq 81
  * fit a line through the interior crossings, p = 16 to 48
  let sn = 0
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let k = 0
  while k lt found
    let x = nominal[k]
    let y = crossings[k] - x
    if (x ge 16) and (x le 48)
      let sn = sn + 1
      let sx = sx + x
      let sy = sy + y
      let sxx = sxx + x * x
      let sxy = sxy + x * y
    end
    let k = k + 1
  end
  let slope = (sn * sxy - sx * sy) / (sn * sxx - sx * sx)
  let offset = (sy - slope * sx) / sn
  let slope_pct = 100 * slope
  echo "fit_offset_lsb = $&offset"
  echo "fit_gain_error_pct = $&slope_pct"

  * report every crossing against the line, the ends being those below 16 and above 48
  let endmax = 0
  let intmax = 0
  let k = 0
  while k lt found
    let x = nominal[k]
    let err = crossings[k] - x - offset - slope * x
    echo "crossing at p $&x: $&err LSB from the line"
    if (x lt 16) or (x gt 48)
      if abs(err) gt endmax
        let endmax = abs(err)
      end
    else
      if abs(err) gt intmax
        let intmax = abs(err)
      end
    end
    let k = k + 1
  end
  echo "end_error_max_lsb = $&endmax"
  echo "interior_error_max_lsb = $&intmax"
end

* DNL of the 64 steps between the code edges at p = 0 to 64, after an end-point line, when every
* crossing in range was found; the crossings beyond the range do not take part
let in_range = 0
let k = 0
while k lt found
  if (nominal[k] ge 0) and (nominal[k] le 64)
    let in_range = in_range + 1
  end
  let k = k + 1
end
echo "crossings_in_range = $&in_range"
if in_range eq 65
  let edge = by_place[8,72]
  let step = (edge[64] - edge[0]) / 64
  let dnl = 0
  let k = 0
  while k lt 64
    let d = (edge[k + 1] - edge[k]) / step - 1
    if abs(d) gt dnl
      let dnl = abs(d)
    end
    let k = k + 1
  end
  echo "dnl_lsb = $&dnl"
end

* fold gain dF/dVd at each folder's middle crossing, p = 32, 36, 40 and 44
let gain_min = 100
foreach f 0 4 8 12
  let slope_f = deriv(v(s{$f}p) - v(s{$f}n)) / deriv(v(pos)) / lsb
  let at = (52 + $f) * 2
  let gain = slope_f[$&at]
  echo "folder_gain_s{$f} = $&gain"
  if abs(gain) lt gain_min
    let gain_min = abs(gain)
  end
end
echo "folder_gain_min = $&gain_min"

* core current, output common mode and fold swing at mid scale
let mid = 52 * 2
let icore = 1000 * i(vcore)
let core_ma = icore[$&mid]
let ocm = (v(s0p) + v(s0n)) / 2
let out_cm = ocm[$&mid]
let fold = v(s0p) - v(s0n)
let peak = 1000 * fold[$&mid + 16]
echo "core_current_ma = $&core_ma"
echo "output_cm_v = $&out_cm"
echo "fold_peak_mv = $&peak"
.endc
.end
