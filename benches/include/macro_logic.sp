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

adriver [sel_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d
+        word_valid_d dec1_d dec0_d dec_first_d]
+ [sel_a word7_a word6_a word5_a word4_a word3_a word2_a word1_a word0_a
+  word_valid_a dec1_a dec0_a dec_first_a] to_analog

* ---------------------------------------------------------------- output buffers
xsel        sel_a        sel        dvdd 0 output_buffer
xword7      word7_a      word7      dvdd 0 output_buffer
xword6      word6_a      word6      dvdd 0 output_buffer
xword5      word5_a      word5      dvdd 0 output_buffer
xword4      word4_a      word4      dvdd 0 output_buffer
xword3      word3_a      word3      dvdd 0 output_buffer
xword2      word2_a      word2      dvdd 0 output_buffer
xword1      word1_a      word1      dvdd 0 output_buffer
xword0      word0_a      word0      dvdd 0 output_buffer
xword_valid word_valid_a word_valid dvdd 0 output_buffer
xdec1       dec1_a       dec1       dvdd 0 output_buffer
xdec0       dec0_a       dec0       dvdd 0 output_buffer
xdec_first  dec_first_a  dec_first  dvdd 0 output_buffer

* ---------------------------------------------------------------- loads
cword7      word7      0 50f
cword6      word6      0 50f
cword5      word5      0 50f
cword4      word4      0 50f
cword3      word3      0 50f
cword2      word2      0 50f
cword1      word1      0 50f
cword0      word0      0 50f
cword_valid word_valid 0 50f
cdec1       dec1       0 50f
cdec0       dec0       0 50f
cdec_first  dec_first  0 50f

