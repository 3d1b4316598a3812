* safefold-adc macro

.subckt safefold_adc vdd vss vinp vinn iref trim0 trim1 trim2 trim3 clk rst_n
+ code0 code1 code2 code3 code4 code5 ovf unf

xanalog vdd vss vinp vinn iref trim0 trim1 trim2 trim3 clk clk_enc
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 safefold_analog

* encoder input pins, a flip-flop D pin and wire each
cp_fine0 fine0 vss 4f
cp_fine1 fine1 vss 4f
cp_fine2 fine2 vss 4f
cp_fine3 fine3 vss 4f
cp_fine4 fine4 vss 4f
cp_fine5 fine5 vss 4f
cp_fine6 fine6 vss 4f
cp_fine7 fine7 vss 4f
cp_fine8 fine8 vss 4f
cp_fine9 fine9 vss 4f
cp_fine10 fine10 vss 4f
cp_fine11 fine11 vss 4f
cp_fine12 fine12 vss 4f
cp_fine13 fine13 vss 4f
cp_fine14 fine14 vss 4f
cp_fine15 fine15 vss 4f
cp_coarse0 coarse0 vss 4f
cp_coarse1 coarse1 vss 4f
cp_coarse2 coarse2 vss 4f
cp_clk_enc clk_enc vss 5f

* encoder, co-simulated from its RTL
* The first node of each list is the top bit of the wrapper's din and dout vectors.
aregister [clk_enc rst_n coarse2 coarse1 coarse0
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+ [d_clk d_rst_n d_coarse2 d_coarse1 d_coarse0
+ d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0] to_logic
aencoder [d_clk d_rst_n d_coarse2 d_coarse1 d_coarse0
+ d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ [d_unf d_ovf d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] encoder_model
adrive [d_unf d_ovf d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [unf ovf code5 code4 code3 code2 code1 code0] to_analog

* bridges with 10 ps delays, because their default of 1 ns would shift the encoder timing
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=20p t_fall=20p)
.model encoder_model d_cosim(simulation="$ROOT/build/logic/encoder_cosim.so" delay=10p)

.ends safefold_adc
