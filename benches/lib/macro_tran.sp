* whole macro for transients
.include $ROOT/spice/safefold_front.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/safefold_analog.spice
.include $ROOT/spice/safefold_adc.spice

* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref 20u

* trim pins at the supply's logic levels
vt0 trim0 0 {vdd * (code % 2)}
vt1 trim1 0 {vdd * (floor(code / 2) % 2)}
vt2 trim2 0 {vdd * (floor(code / 4) % 2)}
vt3 trim3 0 {vdd * (floor(code / 8) % 2)}

* 200 MHz clock with 50 ps edges through 50 ohm, first rising edge at 1.25 ns
vclk clk_source 0 pulse(0 {vdd} 1.2n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* reset for the first two cycles
vrst rst_n 0 pwl(0 0 9n 0 9.05n {vdd})

* differential sine at 1.0 V common mode, 50 ohm per side
vsp sp 0 sin(1.0 {amplitude / 2} {frequency} {delay} 0 {phase_deg})
vsn sn 0 sin(1.0 {-amplitude / 2} {frequency} {delay} 0 {phase_deg})
rsp sp vinp 50
rsn sn vinn 50

xdut vdd 0 vinp vinn iref trim0 trim1 trim2 trim3 clk rst_n
+ code0 code1 code2 code3 code4 code5 ovf unf safefold_adc

* output pin loads
cl0 code0 0 20f
cl1 code1 0 20f
cl2 code2 0 20f
cl3 code3 0 20f
cl4 code4 0 20f
cl5 code5 0 20f
clo ovf 0 20f
clu unf 0 20f
