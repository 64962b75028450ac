* ----------------------------------------------------------------------------
* macro_logic.sp
* Dither logic under d_cosim beside the macro
* ----------------------------------------------------------------------------

* Built by make (build/rtl/dither_logic.vvp). The deck defines clk, rst_n,
* mode and dvdd. sel goes back to the macro through a transistor buffer,
* dec_up and dec_dn come from the comparators' SR latches.

* ---------------------------------------------------------------- logic
.model to_logic adc_bridge in_low={vdd_digital/2} in_high={vdd_digital/2}
+ rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd_digital} out_undef={vdd_digital/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n

* Ports in declaration order, inputs then outputs, vectors MSB first
.model dither_logic_cosim d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/dither_logic.vvp"]

abridge [clk rst_n mode dec_up dec_dn] [clk_d rst_n_d mode_d dec_up_d dec_dn_d] to_logic

alogic [clk_d rst_n_d mode_d dec_up_d dec_dn_d]
+ [sel_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d
+  word_valid_d dec1_d dec0_d dec_first_d] dither_logic_cosim

* sel reaches the analog blocks, so it goes through a transistor buffer.
* The word and decision outputs leave the macro and are only recorded.
adriver [sel_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d
+        word_valid_d dec1_d dec0_d dec_first_d]
+ [sel_out word7 word6 word5 word4 word3 word2 word1 word0
+  word_valid dec1 dec0 dec_first] to_analog

* ---------------------------------------------------------------- sel buffer
* The bridge is an ideal source, so the logic cell's output resistance is
* put in series with it.
rsel sel_out sel_a 200
xsel sel_a sel dvdd 0 output_buffer
