encoder co-simulation check

* Clock, reset and latch outputs
vclk clk 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vrst rst_n 0 pwl(0 0 4n 0 4.05n {vdd})
vcoarse_2 coarse_2 0 pwl(0 0 30n 0 30.05n {vdd} 45n {vdd} 45.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
vcoarse_1 coarse_1 0 pwl(0 0 15n 0 15.05n {vdd} 40n {vdd} 40.05n 0 55n 0 55.05n {vdd} 60n {vdd} 60.05n 0)
vcoarse_0 coarse_0 0 pwl(0 0 5n 0 5.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd})
vfine_15 fine_15 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd})
vfine_14 fine_14 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd})
vfine_13 fine_13 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 55n 0 55.05n {vdd})
vfine_12 fine_12 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd})
vfine_11 fine_11 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd})
vfine_10 fine_10 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd})
vfine_9 fine_9 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd})
vfine_8 fine_8 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 55n 0 55.05n {vdd})
vfine_7 fine_7 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 55n 0 55.05n {vdd})
vfine_6 fine_6 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd})
vfine_5 fine_5 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd})
vfine_4 fine_4 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
vfine_3 fine_3 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
vfine_2 fine_2 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
vfine_1 fine_1 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
vfine_0 fine_0 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)

* Encoder through bridges
* The first node of each list is the top bit of the wrapper's din and dout vectors.
aregister [clk rst_n coarse_2 coarse_1 coarse_0
+ fine_15 fine_14 fine_13 fine_12 fine_11 fine_10 fine_9 fine_8
+ fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0]
+ [d_clk d_rst_n d_coarse_2 d_coarse_1 d_coarse_0
+ d_fine_15 d_fine_14 d_fine_13 d_fine_12 d_fine_11 d_fine_10 d_fine_9 d_fine_8
+ d_fine_7 d_fine_6 d_fine_5 d_fine_4 d_fine_3 d_fine_2 d_fine_1 d_fine_0] to_logic
aencoder [d_clk d_rst_n d_coarse_2 d_coarse_1 d_coarse_0
+ d_fine_15 d_fine_14 d_fine_13 d_fine_12 d_fine_11 d_fine_10 d_fine_9 d_fine_8
+ d_fine_7 d_fine_6 d_fine_5 d_fine_4 d_fine_3 d_fine_2 d_fine_1 d_fine_0]
+ [d_unf d_ovf d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0] encoder_model
adrive [d_unf d_ovf d_code_5 d_code_4 d_code_3 d_code_2 d_code_1 d_code_0]
+ [unf ovf code_5 code_4 code_3 code_2 code_1 code_0] to_analog

.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=10p t_fall=10p)
.model encoder_model d_cosim(simulation="$ROOT/build/logic/encoder_cosim.so" delay=10p)

* Output word, 128 unf + 64 ovf + code
bword word 0 v = u(v(unf) - {0.5*vdd})*128 + u(v(ovf) - {0.5*vdd})*64
+ + u(v(code_5) - {0.5*vdd})*32 + u(v(code_4) - {0.5*vdd})*16 + u(v(code_3) - {0.5*vdd})*8
+ + u(v(code_2) - {0.5*vdd})*4 + u(v(code_1) - {0.5*vdd})*2 + u(v(code_0) - {0.5*vdd})
rword word 0 1meg

.control
set num_threads=1
save word
tran 10p 72n

* Check the word in reset
linearize word
let errors = 0
let seen = word[200]
if seen gt 0.5
  let errors = errors + 1
  echo "reset: read $&seen"
end

* Check each sample half a cycle after it reaches the outputs
* Sample j is captured at 5j + 7.5 ns and leaves the output register at 5j + 12.5 ns.
compose expected values 0 5 17 24 31 32 45 63 128 127 40 20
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
echo "cosim_errors = $&errors"
.endc

.end
