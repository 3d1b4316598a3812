Coarse comparator thresholds

* supplies and bias
vdd vdd 0 {vdd}
vsupply_a supply_a 0 {vdd}
vsupply_b supply_b 0 {vdd}
vsupply_c supply_c 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbn bias_gen

* clock at 200 MHz from 50 ohm
vclk clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_source clk 50
xclock vdd 0 clk clk_cmp clk_enc clock_buffer
cw_clk clk_cmp 0 120f
cw_enc clk_enc 0 50f

* clock gates of the 16 fine latches
xtail_load clk_cmp clk_cmp 0 0 sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=32 ad=9.28 as=9.57 pd=82.56 ps=85.12
xprecharge_load vdd clk_cmp vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.12

* input ramp, 0.1 LSB a period through 3 LSB either side of each threshold
vramp half_ramp 0 pwl(0n -273.438m 10n -273.438m 310n -226.562m 311n -148.438m 320n -148.438m 620n -101.562m
+ 621n -23.4375m 630n -23.4375m 930n 23.4375m 931n 101.562m 940n 101.562m 1240n 148.438m 1241n 226.562m
+ 1250n 226.562m 1550n 273.438m)
vshift half half_ramp dc 0 ac 0.5
vcm cm 0 1.0
ep source_p cm half 0 1
en source_n cm half 0 -1
rp source_p vinp 50
rn source_n vinn 50

* position in LSB
vposition_mid position_mid 0 32
eposition position position_mid half 0 128

* ladder taps at nominal scale, each with its resistance to the midpoint and decoupling
vr4 r4_source 0 0.75
vr8 r8_source 0 0.875
vr12 r12_source 0 1.0
vr16 r16_source 0 1.125
vr20 r20_source 0 1.25
rr4 r4_source r4 2480
rr8 r8_source r8 1240
rr12 r12_source r12 300
rr16 r16_source r16 1240
rr20 r20_source r20 2480
xcr4 r4 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcr8 r8 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcr12 r12 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcr16 r16 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcr20 r20 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* comparators A, B and C, each with a sense source in its vinp
vsense_a vinp vinp_a 0
vsense_b vinp vinp_b 0
vsense_c vinp vinp_c 0
xa supply_a 0 vbn clk_cmp vinp_a vinn r12 r12 qa comparator_coarse_mid
xb supply_b 0 vbn clk_cmp vinp_b vinn r8 r16 r16 r8 qb comparator_coarse
xc supply_c 0 vbn clk_cmp vinp_c vinn r4 r20 r20 r4 qc comparator_coarse
cw_qa qa 0 5f
cw_qb qb 0 5f
cw_qc qc 0 5f

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/comparator_coarse.spice

* start every SR latch with q low, because a failed operating point leaves them metastable
.ic v(qa)=0 v(xa.xstage.xsr.qb)={vdd} v(qb)=0 v(xb.xstage.xsr.qb)={vdd} v(qc)=0 v(xc.xstage.xsr.qb)={vdd}

.save v(vdd) v(clk_cmp) v(qa) v(qb) v(qc) v(position) v(vinp) v(vinn)
.save i(vsense_a) i(vsense_b) i(vsense_c) i(vsupply_a) i(vsupply_b) i(vsupply_c)
.save v(xa.ap) v(xa.an) v(xb.ap) v(xb.an) v(xc.ap) v(xc.an)

.control
set num_threads=1

* preamp output level, gain and delay at each crossing
foreach crossing 0 16 32 48 64
  let shift = ($crossing + 3)/128
  alter vshift dc = $&shift
  let select_a = $crossing eq 32
  let select_b = ($crossing eq 16) or ($crossing eq 48)
  let select_c = ($crossing eq 0) or ($crossing eq 64)
  op
  let level = select_a*(v(xa.ap) + v(xa.an)) + select_b*(v(xb.ap) + v(xb.an)) + select_c*(v(xc.ap) + v(xc.an))
  let output_cm = level/2
  echo "preamp_out_cm_p$crossing = $&output_cm"
  ac dec 40 1meg 20g
  let output = select_a*(v(xa.ap) - v(xa.an)) + select_b*(v(xb.ap) - v(xb.an)) + select_c*(v(xc.ap) - v(xc.an))
  let transfer = output/(v(vinp) - v(vinn))
  let gain = mag(transfer)
  let phase = cph(transfer)
  meas ac low_gain find gain at=1meg > /dev/null
  meas ac phase_low find phase at=1meg > /dev/null
  meas ac phase_high find phase at=100meg > /dev/null
  let delay_ps = 1e12*(phase_low - phase_high)/(2*pi*99meg)
  echo "preamp_gain_p$crossing = $&low_gain"
  echo "preamp_delay_p{$crossing}_ps = $&delay_ps"
end

* input capacitance of each preamp at p = 32
alter vshift dc = 0.2734375
ac dec 40 1meg 20g
let capacitance_a = imag(i(vsense_a)/v(vinp))/(2*pi*frequency)
let capacitance_b = imag(i(vsense_b)/v(vinp))/(2*pi*frequency)
let capacitance_c = imag(i(vsense_c)/v(vinp))/(2*pi*frequency)
meas ac input_a find capacitance_a at=100meg > /dev/null
meas ac input_b find capacitance_b at=100meg > /dev/null
meas ac input_c find capacitance_c at=100meg > /dev/null
let coarse_a_cin_ff = input_a*1e15
let coarse_b_cin_ff = input_b*1e15
let coarse_c_cin_ff = input_c*1e15
echo "coarse_a_cin_ff = $&coarse_a_cin_ff"
echo "coarse_b_cin_ff = $&coarse_b_cin_ff"
echo "coarse_c_cin_ff = $&coarse_c_cin_ff"

* slow ramp through the five thresholds
alter vshift dc = 0
tran 50p 1555n
echo "ramp done"
let supply = v(vdd)[0]
let mid = supply/2

* preamp currents while the latches precharge, at p = -3
meas tran current_a find i(vsupply_a) at=2.4n > /dev/null
meas tran current_b find i(vsupply_b) at=2.4n > /dev/null
meas tran current_c find i(vsupply_c) at=2.4n > /dev/null
let coarse_a_current_ua = -current_a*1e6
let coarse_b_current_ua = -current_b*1e6
let coarse_c_current_ua = -current_c*1e6
echo "coarse_a_current_ua = $&coarse_a_current_ua"
echo "coarse_b_current_ua = $&coarse_b_current_ua"
echo "coarse_c_current_ua = $&coarse_c_current_ua"

* threshold in each window, from the sample at which q changes
compose crossings values 0 16 32 48 64
compose on_a values 0 0 1 0 0
compose on_b values 0 1 0 1 0
compose on_c values 1 0 0 0 1
compose rising values 1 1 1 0 0
let worst_error = 0
let k = 0
while k lt 5
  let crossing = crossings[k]
  let start = 10n + 310n*k
  let stop = start + 300n
  let watched = on_a[k]*v(qa) + on_b[k]*v(qb) + on_c[k]*v(qc)
  if rising[k] eq 0
    let watched = supply - watched
  end
  meas tran before find watched at=$&start > /dev/null
  meas tran after find watched at=$&stop > /dev/null
  let threshold = crossing + 99
  if (before lt mid) and (after gt mid)
    meas tran change when watched=$&mid rise=1 from=$&start to=$&stop > /dev/null
    let search = change - 5n
    meas tran sample when v(clk_cmp)=$&mid rise=1 from=$&search to=$&change > /dev/null
    meas tran sampled find v(position) at=$&sample > /dev/null
    let threshold = sampled - 0.05
  else
    echo "no change of the right sign near p = $&crossing"
  end
  let error = abs(threshold - crossing)
  if error gt worst_error
    let worst_error = error
  end
  echo "threshold_p{$&crossing}_lsb = $&threshold"
  let k = k + 1
end
echo "threshold_error_lsb = $&worst_error"

* count every change of q, five in all
let total = 0
foreach output qa qb qc
  let level = v($output) gt mid
  let points = length(level)
  let steps = abs(level[1,points-1] - level[0,points-2])
  let total = total + mean(steps)*length(steps)
end
let extra_transitions = total - 5
echo "extra_transitions = $&extra_transitions"
.endc

.end
