Model block run: sampling instant of a fine comparator against the clock pin
.param common=1.3 step_at=0.3n
.csparam vdd_half = {vdd / 2}

* supply, and the clock from 50 ohm through the clock buffer, crossing half supply at 0.225 ns
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
rclk clk_source clk 50
xclock vdd 0 clk clk_cmp clk_enc clock_buffer
cw_clk clk_cmp 0 120f
cw_enc clk_enc 0 46f

* a latch fed through the preamp's load resistors, its input stepping from -5 to +5 mV in 10 ps
.include $ROOT/spice/comparator.spice
vlp lsp 0 pwl(0 {common - 2.5m} {step_at} {common - 2.5m} {step_at + 10p} {common + 2.5m})
vln lsn 0 pwl(0 {common + 2.5m} {step_at} {common + 2.5m} {step_at + 10p} {common - 2.5m})
xrlp lsp lip 0 sky130_fd_pr__res_high_po W=1 L=30
xrln lsn lin 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch vdd 0 clk_cmp lip lin q comparator_latch
* the other 18 comparators of the macro on the same clock line, each through its own load
* resistors from a fixed input of 5 mV, half of each sign, so that the clock buffer drives the
* load that it drives in the macro
vhp hp 0 {common + 2.5m}
vhn hn 0 {common - 2.5m}
xr1p hp l1p 0 sky130_fd_pr__res_high_po W=1 L=30
xr1n hn l1n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch1 vdd 0 clk_cmp l1p l1n q1 comparator_latch
xr2p hn l2p 0 sky130_fd_pr__res_high_po W=1 L=30
xr2n hp l2n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch2 vdd 0 clk_cmp l2p l2n q2 comparator_latch
xr3p hp l3p 0 sky130_fd_pr__res_high_po W=1 L=30
xr3n hn l3n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch3 vdd 0 clk_cmp l3p l3n q3 comparator_latch
xr4p hn l4p 0 sky130_fd_pr__res_high_po W=1 L=30
xr4n hp l4n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch4 vdd 0 clk_cmp l4p l4n q4 comparator_latch
xr5p hp l5p 0 sky130_fd_pr__res_high_po W=1 L=30
xr5n hn l5n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch5 vdd 0 clk_cmp l5p l5n q5 comparator_latch
xr6p hn l6p 0 sky130_fd_pr__res_high_po W=1 L=30
xr6n hp l6n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch6 vdd 0 clk_cmp l6p l6n q6 comparator_latch
xr7p hp l7p 0 sky130_fd_pr__res_high_po W=1 L=30
xr7n hn l7n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch7 vdd 0 clk_cmp l7p l7n q7 comparator_latch
xr8p hn l8p 0 sky130_fd_pr__res_high_po W=1 L=30
xr8n hp l8n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch8 vdd 0 clk_cmp l8p l8n q8 comparator_latch
xr9p hp l9p 0 sky130_fd_pr__res_high_po W=1 L=30
xr9n hn l9n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch9 vdd 0 clk_cmp l9p l9n q9 comparator_latch
xr10p hn l10p 0 sky130_fd_pr__res_high_po W=1 L=30
xr10n hp l10n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch10 vdd 0 clk_cmp l10p l10n q10 comparator_latch
xr11p hp l11p 0 sky130_fd_pr__res_high_po W=1 L=30
xr11n hn l11n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch11 vdd 0 clk_cmp l11p l11n q11 comparator_latch
xr12p hn l12p 0 sky130_fd_pr__res_high_po W=1 L=30
xr12n hp l12n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch12 vdd 0 clk_cmp l12p l12n q12 comparator_latch
xr13p hp l13p 0 sky130_fd_pr__res_high_po W=1 L=30
xr13n hn l13n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch13 vdd 0 clk_cmp l13p l13n q13 comparator_latch
xr14p hn l14p 0 sky130_fd_pr__res_high_po W=1 L=30
xr14n hp l14n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch14 vdd 0 clk_cmp l14p l14n q14 comparator_latch
xr15p hp l15p 0 sky130_fd_pr__res_high_po W=1 L=30
xr15n hn l15n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch15 vdd 0 clk_cmp l15p l15n q15 comparator_latch
xr16p hn l16p 0 sky130_fd_pr__res_high_po W=1 L=30
xr16n hp l16n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch16 vdd 0 clk_cmp l16p l16n q16 comparator_latch
xr17p hp l17p 0 sky130_fd_pr__res_high_po W=1 L=30
xr17n hn l17n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch17 vdd 0 clk_cmp l17p l17n q17 comparator_latch
xr18p hn l18p 0 sky130_fd_pr__res_high_po W=1 L=30
xr18n hp l18n 0 sky130_fd_pr__res_high_po W=1 L=30
xlatch18 vdd 0 clk_cmp l18p l18n q18 comparator_latch

.control
set num_threads=1
option noinit

* halve a window of step times around the clock edge; a step before the sampling instant is decided high
setplot const
let decided = vector(2)
let low = -0.2n
let high = 0.8n
let trial = 0
let count = 0
while count lt 12
  let trial = (low + high) / 2
  let at = 0.225n + trial
  alterparam step_at = $&at
  reset
  tran 5p 1.5n
  let last = length(time) - 1
  let out = v(q)
  let decided[0] = out[last] gt vdd_half
  destroy
  if decided[0] gt 0.5
    let low = trial
  else
    let high = trial
  end
  let count = count + 1
end
let aperture = 1e12 * (low + high) / 2
echo "name value" > aperture.dat
echo "aperture_ps $&aperture" >> aperture.dat
.endc
.end
