Model block run: ladder taps at every trim code

* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref 20u

* trim pins stepped through the 16 codes, 200 ns each
* Each code starts from the last one's solution, so no operating point is solved from scratch.
vt0 trim0 0 pwl(0n 0 200n 0 201n {vdd} 400n {vdd} 401n 0 600n 0 601n {vdd} 800n {vdd}
+ 801n 0 1000n 0 1001n {vdd} 1200n {vdd} 1201n 0 1400n 0 1401n {vdd} 1600n {vdd}
+ 1601n 0 1800n 0 1801n {vdd} 2000n {vdd} 2001n 0 2200n 0 2201n {vdd} 2400n {vdd}
+ 2401n 0 2600n 0 2601n {vdd} 2800n {vdd} 2801n 0 3000n 0 3001n {vdd} 3200n {vdd})
vt1 trim1 0 pwl(0n 0 200n 0 201n 0 400n 0 401n {vdd} 600n {vdd} 601n {vdd} 800n {vdd}
+ 801n 0 1000n 0 1001n 0 1200n 0 1201n {vdd} 1400n {vdd} 1401n {vdd} 1600n {vdd}
+ 1601n 0 1800n 0 1801n 0 2000n 0 2001n {vdd} 2200n {vdd} 2201n {vdd} 2400n {vdd}
+ 2401n 0 2600n 0 2601n 0 2800n 0 2801n {vdd} 3000n {vdd} 3001n {vdd} 3200n {vdd})
vt2 trim2 0 pwl(0n 0 200n 0 201n 0 400n 0 401n 0 600n 0 601n 0 800n 0
+ 801n {vdd} 1000n {vdd} 1001n {vdd} 1200n {vdd} 1201n {vdd} 1400n {vdd} 1401n {vdd} 1600n {vdd}
+ 1601n 0 1800n 0 1801n 0 2000n 0 2001n 0 2200n 0 2201n 0 2400n 0
+ 2401n {vdd} 2600n {vdd} 2601n {vdd} 2800n {vdd} 2801n {vdd} 3000n {vdd} 3001n {vdd} 3200n {vdd})
vt3 trim3 0 pwl(0n 0 200n 0 201n 0 400n 0 401n 0 600n 0 601n 0 800n 0
+ 801n 0 1000n 0 1001n 0 1200n 0 1201n 0 1400n 0 1401n 0 1600n 0
+ 1601n {vdd} 1800n {vdd} 1801n {vdd} 2000n {vdd} 2001n {vdd} 2200n {vdd} 2201n {vdd} 2400n {vdd}
+ 2401n {vdd} 2600n {vdd} 2601n {vdd} 2800n {vdd} 2801n {vdd} 3000n {vdd} 3001n {vdd} 3200n {vdd})

* input at mid-scale through 50 ohm while the codes step, then 0.5 V differential at code 15
* The midpoint follower senses the input through resistors, which load the 50 ohm sources.
vsp sp 0 pwl(0 1.0 3.2u 1.0 3.21u 1.25)
vsn sn 0 pwl(0 1.0 3.2u 1.0 3.21u 0.75)
rsp sp vinp 50
rsn sn vinn 50

* reference path
xbias vdd 0 iref vbn bias_gen
xtrim vdd 0 vbn trim0 trim1 trim2 trim3 r24 r0 trim_dac
xlad 0 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 ref_ladder
xcm vdd 0 vbn vinp vinn r12 cm_follower

.control
set num_threads=1
echo "code r0 to r24" > ladder.dat

* read the 25 taps at the end of each code's step
tran 10n 3.4u 0 10n
linearize
let code_now = 0
while code_now lt 16
  let row = code_now * 20 + 19
  let taps = vector(25)
  let tap = 0
  while tap lt 25
    let trace = v(r$&tap)
    let taps[tap] = trace[row]
    let tap = tap + 1
  end
  echo $&code_now $&taps >> ladder.dat
  let code_now = code_now + 1
end

* DC gain from the sources to the input pins
let pins = v(vinp) - v(vinn)
let input_gain = pins[339] / 0.5
echo "name value" > input.dat
echo "input_gain $&input_gain" >> input.dat
.endc
.end
