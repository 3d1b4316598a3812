Fine comparator with its clock buffer

* gate of a standard cell
.subckt gate_load vdd vss a wn=0.65 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gate_load

* supplies and bias
vdd vdd 0 {vdd}
vcomp vcomp 0 {vdd}
vclock vclock 0 {vdd}
vlatch vlatch 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbn bias_gen

* clock at 200 MHz from 50 ohm
vclk clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_source clk 50
xclock vclock 0 clk clk_cmp clk_enc clock_buffer
cw_clk clk_cmp 0 120f
cw_enc clk_enc 0 46f
xenc vdd 0 clk_enc gate_load wn=1 wp=2

* differential input, held for one period after each falling clock edge
vhalf half 0 dc 0 ac 0.5 pwl(0n 0m 0.5n -10m 5n -10m 5.1n 1m 10n 1m 10.1n -1m 15n -1m 15.1n 10m 20n 10m 20.1n -10m
+ 25n -10m 25.1n 100m 30n 100m 30.1n -100m 35n -100m 35.1n 1m 40n 1m 40.1n -100m 45n -100m 45.1n 10m
+ 50n 10m 50.1n -1m 55n -1m 55.1n 100m 60n 100m 60.1n -1m)

* three comparators at input common modes of 0.9, 1.1 and 1.4 V, each fed through 500 ohm a side
vcm1 cm1 0 0.9
ep1 sp1 cm1 half 0 1
en1 sn1 cm1 half 0 -1
rp1 sp1 inp1 500
rn1 sn1 inn1 500
xc1 vcomp 0 vbn clk_cmp inp1 inn1 q1 comparator
xq1 vdd 0 q1 gate_load
cw_q1 q1 0 3f

vcm2 cm2 0 1.1
ep2 sp2 cm2 half 0 1
en2 sn2 cm2 half 0 -1
rp2 sp2 inp2 500
rn2 sn2 inn2 500
xc2 vcomp 0 vbn clk_cmp inp2 inn2 q2 comparator
xq2 vdd 0 q2 gate_load
cw_q2 q2 0 3f

vcm3 cm3 0 1.4
ep3 sp3 cm3 half 0 1
en3 sn3 cm3 half 0 -1
rp3 sp3 inp3 500
rn3 sn3 inn3 500
xc3 vcomp 0 vbn clk_cmp inp3 inn3 q3 comparator
xq3 vdd 0 q3 gate_load
cw_q3 q3 0 3f

* the other 16 latches on clk_cmp, 10 mV apart at the preamp output level
vdummy_p dummy_source_p 0 {0.75*vdd+0.01}
vdummy_n dummy_source_n 0 {0.75*vdd}
rdummy_p dummy_source_p dummy_p 625
rdummy_n dummy_source_n dummy_n 625
xl1 vlatch 0 clk_cmp dummy_p dummy_n lp1 ln1 strongarm
xs1 vlatch 0 ln1 lp1 lq1 sr_latch
xl2 vlatch 0 clk_cmp dummy_p dummy_n lp2 ln2 strongarm
xs2 vlatch 0 ln2 lp2 lq2 sr_latch
xl3 vlatch 0 clk_cmp dummy_p dummy_n lp3 ln3 strongarm
xs3 vlatch 0 ln3 lp3 lq3 sr_latch
xl4 vlatch 0 clk_cmp dummy_p dummy_n lp4 ln4 strongarm
xs4 vlatch 0 ln4 lp4 lq4 sr_latch
xl5 vlatch 0 clk_cmp dummy_p dummy_n lp5 ln5 strongarm
xs5 vlatch 0 ln5 lp5 lq5 sr_latch
xl6 vlatch 0 clk_cmp dummy_p dummy_n lp6 ln6 strongarm
xs6 vlatch 0 ln6 lp6 lq6 sr_latch
xl7 vlatch 0 clk_cmp dummy_p dummy_n lp7 ln7 strongarm
xs7 vlatch 0 ln7 lp7 lq7 sr_latch
xl8 vlatch 0 clk_cmp dummy_p dummy_n lp8 ln8 strongarm
xs8 vlatch 0 ln8 lp8 lq8 sr_latch
xl9 vlatch 0 clk_cmp dummy_p dummy_n lp9 ln9 strongarm
xs9 vlatch 0 ln9 lp9 lq9 sr_latch
xl10 vlatch 0 clk_cmp dummy_p dummy_n lp10 ln10 strongarm
xs10 vlatch 0 ln10 lp10 lq10 sr_latch
xl11 vlatch 0 clk_cmp dummy_p dummy_n lp11 ln11 strongarm
xs11 vlatch 0 ln11 lp11 lq11 sr_latch
xl12 vlatch 0 clk_cmp dummy_p dummy_n lp12 ln12 strongarm
xs12 vlatch 0 ln12 lp12 lq12 sr_latch
xl13 vlatch 0 clk_cmp dummy_p dummy_n lp13 ln13 strongarm
xs13 vlatch 0 ln13 lp13 lq13 sr_latch
xl14 vlatch 0 clk_cmp dummy_p dummy_n lp14 ln14 strongarm
xs14 vlatch 0 ln14 lp14 lq14 sr_latch
xl15 vlatch 0 clk_cmp dummy_p dummy_n lp15 ln15 strongarm
xs15 vlatch 0 ln15 lp15 lq15 sr_latch
xl16 vlatch 0 clk_cmp dummy_p dummy_n lp16 ln16 strongarm
xs16 vlatch 0 ln16 lp16 lq16 sr_latch

.include $ROOT/spice/comparator.spice

* start every SR latch with q low, because a failed operating point leaves them metastable
.ic v(q1)=0 v(xc1.xstage.xsr.qb)={vdd} v(q2)=0 v(xc2.xstage.xsr.qb)={vdd} v(q3)=0 v(xc3.xstage.xsr.qb)={vdd}
.ic v(lq1)=0 v(lq2)=0 v(lq3)=0 v(lq4)=0 v(lq5)=0 v(lq6)=0 v(lq7)=0 v(lq8)=0
.ic v(lq9)=0 v(lq10)=0 v(lq11)=0 v(lq12)=0 v(lq13)=0 v(lq14)=0 v(lq15)=0 v(lq16)=0

.save v(vdd) v(clk) v(clk_cmp) v(clk_enc) v(q1) v(q2) v(q3) i(vcomp) i(vclock) i(vlatch)
.save v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3) i(ep2)
.save v(xc1.ap) v(xc1.an) v(xc2.ap) v(xc2.an) v(xc3.ap) v(xc3.an)

.control
set num_threads=1

* preamp gain, bandwidth, delay and input capacitance
ac dec 40 1meg 20g
let gain_low = mag(v(xc1.ap) - v(xc1.an))/mag(v(inp1) - v(inn1))
let transfer = (v(xc2.ap) - v(xc2.an))/(v(inp2) - v(inn2))
let gain = mag(transfer)
let phase = cph(transfer)
let gain_high = mag(v(xc3.ap) - v(xc3.an))/mag(v(inp3) - v(inn3))
let capacitance = imag(-i(ep2)/v(inp2))/(2*pi*frequency)
meas ac preamp_gain_cm_low find gain_low at=1meg > /dev/null
meas ac preamp_gain find gain at=1meg > /dev/null
meas ac preamp_gain_cm_high find gain_high at=1meg > /dev/null
let corner_gain = preamp_gain/sqrt(2)
meas ac bandwidth when gain=corner_gain fall=1 > /dev/null
meas ac phase_low find phase at=1meg > /dev/null
meas ac phase_high find phase at=100meg > /dev/null
let preamp_delay_ps = 1e12*(phase_low - phase_high)/(2*pi*99meg)
meas ac input_capacitance find capacitance at=100meg > /dev/null
let preamp_bandwidth_mhz = bandwidth/1e6
let preamp_cin_ff = input_capacitance*1e15
echo "preamp_gain_cm_low = $&preamp_gain_cm_low"
echo "preamp_gain = $&preamp_gain"
echo "preamp_gain_cm_high = $&preamp_gain_cm_high"
echo "preamp_bandwidth_mhz = $&preamp_bandwidth_mhz"
echo "preamp_delay_ps = $&preamp_delay_ps"
echo "preamp_cin_ff = $&preamp_cin_ff"

* largest step 20 ps: the row counts decisions, and the printed edge and delay times read within
* 5 ps of a run at 5 ps steps, in a third of the time
tran 5p 67n 0 20p
let supply = v(vdd)[0]

* preamp bias while the latches precharge
meas tran comparator_current find i(vcomp) at=2.4n > /dev/null
meas tran output_p find v(xc2.ap) at=2.4n > /dev/null
meas tran output_n find v(xc2.an) at=2.4n > /dev/null
let preamp_current_ua = -comparator_current*1e6/3
let preamp_out_cm = (output_p + output_n)/2
echo "preamp_current_ua = $&preamp_current_ua"
echo "preamp_out_cm = $&preamp_out_cm"

* twelve decisions, q toggling at each
let mid = supply/2
let high = 0.9*supply
let low = 0.1*supply
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0
let errors = 0
let worst_delay = 0
let least_margin = 1
let k = 1
while k lt 13
  let window = 5n*k + 2n
  let expect = expected[k]
  meas tran edge when v(clk_cmp)=$&mid rise=1 td=$&window > /dev/null
  meas tran capture when v(clk_enc)=$&mid rise=1 td=$&window > /dev/null
  foreach output q1 q2 q3
    meas tran before find v($output) at=$&window > /dev/null
    meas tran after find v($output) at=$&capture > /dev/null
    let decided = after gt mid
    let previous = before gt mid
    if decided ne expect
      let errors = errors + 1
      echo "cycle $&k $output wrong"
    end
    if decided ne previous
      if decided
        meas tran settled when v($output)=$&high rise=1 td=$&window > /dev/null
      else
        meas tran settled when v($output)=$&low fall=1 td=$&window > /dev/null
      end
      let delay = settled - edge
      let margin = capture - settled
      if delay gt worst_delay
        let worst_delay = delay
      end
      if margin lt least_margin
        let least_margin = margin
      end
    end
  end
  echo "cycle $&k done"
  let k = k + 1
end
let clk_to_q_ps = worst_delay*1e12
let capture_margin_ps = least_margin*1e12
echo "decision_errors = $&errors"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "capture_margin_ps = $&capture_margin_ps"

* clock edges and delays
meas tran clk_rise when v(clk)=$&mid rise=5 > /dev/null
meas tran cmp_rise when v(clk_cmp)=$&mid rise=5 > /dev/null
meas tran clk_fall when v(clk)=$&mid fall=5 > /dev/null
meas tran enc_rise when v(clk_enc)=$&mid rise=5 > /dev/null
meas tran rise_time trig v(clk_cmp) val=$&low rise=5 targ v(clk_cmp) val=$&high rise=5 > /dev/null
meas tran fall_time trig v(clk_cmp) val=$&high fall=5 targ v(clk_cmp) val=$&low fall=5 > /dev/null
let clk_cmp_delay_ps = (cmp_rise - clk_rise)*1e12
let clk_enc_delay_ps = (enc_rise - clk_fall)*1e12
let clk_cmp_rise_ps = rise_time*1e12
let clk_cmp_fall_ps = fall_time*1e12
echo "clk_cmp_delay_ps = $&clk_cmp_delay_ps"
echo "clk_enc_delay_ps = $&clk_enc_delay_ps"
echo "clk_cmp_rise_ps = $&clk_cmp_rise_ps"
echo "clk_cmp_fall_ps = $&clk_cmp_fall_ps"

* power over ten periods
meas tran clock_current avg i(vclock) from=12.5n to=62.5n > /dev/null
meas tran latch_current avg i(vlatch) from=12.5n to=62.5n > /dev/null
let clock_buffer_power_uw = -clock_current*supply*1e6
let latch_power_uw = -latch_current*supply*1e6/16
let clocking_power_uw = clock_buffer_power_uw + 19*latch_power_uw
echo "clock_buffer_power_uw = $&clock_buffer_power_uw"
echo "latch_power_uw = $&latch_power_uw"
echo "clocking_power_uw = $&clocking_power_uw"
.endc

.end
