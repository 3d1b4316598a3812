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
