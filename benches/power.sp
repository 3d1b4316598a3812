Power of the analog path and the routed encoder
.param code=8
.param amplitude=0.55
.param frequency=20.3125e6
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/encoder_routed.spice
.include $ROOT/spice/safefold_front.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/safefold_analog.spice

* one supply for analog and encoder
vdd vdd 0 {vdd}
iref vdd iref 20u
vt0 trim0 0 {vdd * (code % 2)}
vt1 trim1 0 {vdd * (floor(code / 2) % 2)}
vt2 trim2 0 {vdd * (floor(code / 4) % 2)}
vt3 trim3 0 {vdd * (floor(code / 8) % 2)}

* clock, reset and a 110% sine through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 1.2n 50p 50p 2.45n 5n)
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 9n 0 9.05n {vdd})
vsp sp 0 sin(1.0 {amplitude / 2} {frequency})
vsn sn 0 sin(1.0 {-amplitude / 2} {frequency})
rsp sp vinp 50
rsn sn vinn 50

xanalog vdd 0 vinp vinn iref trim0 trim1 trim2 trim3 clk clk_enc
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ coarse0 coarse1 coarse2 safefold_analog
xencoder vdd 0 clk_enc rst_n
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ coarse0 coarse1 coarse2 code0 code1 code2 code3 code4 code5 ovf unf encoder_routed

* output pin loads
cl0 code0 0 20f
cl1 code1 0 20f
cl2 code2 0 20f
cl3 code3 0 20f
cl4 code4 0 20f
cl5 code5 0 20f
clo ovf 0 20f
clu unf 0 20f

.control
set num_threads=1

* Solve with KLU, about a fifth faster on this circuit than the default solver
option klu
save vdd#branch vdd

* average over ten clock cycles after three of settling
* largest step 25 ps: the average moves by 0.01 mW against a run at 10 ps steps, in less than half the time
tran 10p 65n 0 25p
linearize vdd#branch vdd
let supply = -mean(vdd#branch[1500,6499])
let power = -1000 * mean(vdd#branch[1500,6499] * vdd[1500,6499])
let supply_ma = 1000 * supply
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power"
.endc
.end
