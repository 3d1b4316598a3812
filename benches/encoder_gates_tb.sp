encoder gate netlist check
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/encoder_gates.spice

* Encoder on its own supply
xencoder vdd 0 clk rst_n
+ fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7
+ fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15
+ coarse_0 coarse_1 coarse_2 code_0 code_1 code_2 code_3 code_4 code_5 ovf unf encoder_gates
vsupply vdd 0 {vdd}

* Clock and reset
vclk clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_source clk 100
vrst rst_n_source 0 pwl(0 0 4n 0 4.05n {vdd})
rrst rst_n_source rst_n 1k

* Latch outputs for a 5-cycle sine over 12 samples
* Each 1k resistor stands in for the output resistance of an SR latch.
vfine_0 fine_0_source 0 pwl(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0 50n 0 50.05n {vdd})
vfine_1 fine_1_source 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 55n 0 55.05n {vdd})
vfine_2 fine_2_source 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 60n 0 60.05n {vdd})
vfine_3 fine_3_source 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 60n 0 60.05n {vdd})
vfine_4 fine_4_source 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 60n 0 60.05n {vdd})
vfine_5 fine_5_source 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 60n 0 60.05n {vdd})
vfine_6 fine_6_source 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 60n 0 60.05n {vdd})
vfine_7 fine_7_source 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 35n 0 35.05n {vdd} 40n {vdd}
+ 40.05n 0 60n 0 60.05n {vdd})
vfine_8 fine_8_source 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 35n 0 35.05n {vdd} 40n {vdd}
+ 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0)
vfine_9 fine_9_source 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd}
+ 20.05n 0 35n 0 35.05n {vdd} 50n {vdd} 50.05n 0)
vfine_10 fine_10_source 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 30n 0 30.05n {vdd} 50n {vdd}
+ 50.05n 0)
vfine_11 fine_11_source 0 pwl(0 0 30n 0 30.05n {vdd} 50n {vdd} 50.05n 0)
vfine_12 fine_12_source 0 pwl(0 0 30n 0 30.05n {vdd} 50n {vdd} 50.05n 0)
vfine_13 fine_13_source 0 pwl(0 0 30n 0 30.05n {vdd} 50n {vdd} 50.05n 0)
vfine_14 fine_14_source 0 pwl(0 0 30n 0 30.05n {vdd} 50n {vdd} 50.05n 0)
vfine_15 fine_15_source 0 pwl(0 0 30n 0 30.05n {vdd} 50n {vdd} 50.05n 0)
vcoarse_0 coarse_0_source 0 pwl(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 55n {vdd}
+ 55.05n 0 60n 0 60.05n {vdd})
vcoarse_1 coarse_1_source 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 35n 0 35.05n {vdd} 45n {vdd}
+ 45.05n 0)
vcoarse_2 coarse_2_source 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd}
+ 25.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 55n 0
+ 55.05n {vdd} 60n {vdd} 60.05n 0)
rfine_0 fine_0_source fine_0 1k
rfine_1 fine_1_source fine_1 1k
rfine_2 fine_2_source fine_2 1k
rfine_3 fine_3_source fine_3 1k
rfine_4 fine_4_source fine_4 1k
rfine_5 fine_5_source fine_5 1k
rfine_6 fine_6_source fine_6 1k
rfine_7 fine_7_source fine_7 1k
rfine_8 fine_8_source fine_8 1k
rfine_9 fine_9_source fine_9 1k
rfine_10 fine_10_source fine_10 1k
rfine_11 fine_11_source fine_11 1k
rfine_12 fine_12_source fine_12 1k
rfine_13 fine_13_source fine_13 1k
rfine_14 fine_14_source fine_14 1k
rfine_15 fine_15_source fine_15 1k
rcoarse_0 coarse_0_source coarse_0 1k
rcoarse_1 coarse_1_source coarse_1 1k
rcoarse_2 coarse_2_source coarse_2 1k

* Next stage on a separate supply
xload_code_0 code_0 0 0 load load code_0_load sky130_fd_sc_hd__inv_1
xload_code_1 code_1 0 0 load load code_1_load sky130_fd_sc_hd__inv_1
xload_code_2 code_2 0 0 load load code_2_load sky130_fd_sc_hd__inv_1
xload_code_3 code_3 0 0 load load code_3_load sky130_fd_sc_hd__inv_1
xload_code_4 code_4 0 0 load load code_4_load sky130_fd_sc_hd__inv_1
xload_code_5 code_5 0 0 load load code_5_load sky130_fd_sc_hd__inv_1
xload_ovf ovf 0 0 load load ovf_load sky130_fd_sc_hd__inv_1
xload_unf unf 0 0 load load unf_load sky130_fd_sc_hd__inv_1
vload load 0 {vdd}

* Output word, 128 unf + 64 ovf + code
bword word 0 v = u(v(unf) - {0.5*vdd})*128 + u(v(ovf) - {0.5*vdd})*64
+ + u(v(code_5) - {0.5*vdd})*32 + u(v(code_4) - {0.5*vdd})*16 + u(v(code_3) - {0.5*vdd})*8
+ + u(v(code_2) - {0.5*vdd})*4 + u(v(code_1) - {0.5*vdd})*2 + u(v(code_0) - {0.5*vdd})
rword word 0 1meg

.control
set num_threads=1
save word vdd vsupply#branch
tran 10p 77n
linearize word vdd vsupply#branch

* Check the word in reset
let errors = 0
let seen = word[200]
if seen gt 0.5
  let errors = errors + 1
  echo "reset: read $&seen"
end

* Check each sample half a cycle after it reaches the outputs
compose expected values 42 40 9 127 128 57 22 24 55 0 127 7
let j = 0
repeat 12
  let seen = word[1500 + 500 * j]
  let wanted = expected[j]
  if abs(seen - wanted) gt 0.5
    let errors = errors + 1
    echo "sample $&j: read $&seen, expected $&wanted"
  end
  let j = j + 1
end
echo "checked the reset word and 12 samples"

* Average the supply over the 12 sample cycles
let supply_ua = -1e6 * mean(vsupply#branch[500,6499])
let power_uw = -1e6 * mean(vsupply#branch[500,6499] * vdd[500,6499])
echo "gates_errors = $&errors"
echo "encoder_supply_ua = $&supply_ua"
echo "encoder_power_uw = $&power_uw"
.endc

.end
