logic_cosim_example: dither logic in d_cosim with bridges and output buffers
* ----------------------------------------------------------------------------
* logic_cosim_example.sp
* Dither logic under d_cosim with bridges and buffers
* ----------------------------------------------------------------------------

* Build the Icarus image first (make -f rtl/logic.mk logic-cosim). In the
* macro deck dec_up and dec_dn come from the comparators' SR latches and sel
* goes to the clock-phase block; here sources stand in for the latches.

* ---------------------------------------------------------------- supplies
vdvdd  dvdd 0 {vdd_digital}
vvss   vss  0 0

* ---------------------------------------------------------------- stimuli
* 10 MHz, high is phi1. Each source has 0.5 ns edges and 200 Ohm.
vclk   clk_source   0 pulse(0 {vdd_digital} 100n 0.5n 0.5n 49.5n 100n)
vrst   rst_source   0 pwl(0 0 1075n 0 1075.5n {vdd_digital})
vmode  mode_source  0 pwl(0 0 9075n 0 9075.5n {vdd_digital} 12075n {vdd_digital} 12075.5n 0)

* Decisions change 2 ns after clk falls, like the SR latches
vup    up_source    0 pulse(0 {vdd_digital} 152n 0.5n 0.5n 199.5n 300n)
vdn    dn_source    0 pulse(0 {vdd_digital} 352n 0.5n 0.5n 99.5n 600n)

rclk   clk_source   clk    200
rrst   rst_source   rst_n  200
rmode  mode_source  mode   200
rup    up_source    dec_up 200
rdn    dn_source    dec_dn 200
cclk   clk    vss 10f
crst   rst_n  vss 10f
cmode  mode   vss 10f
cup    dec_up vss 10f
cdn    dec_dn vss 10f

* ---------------------------------------------------------------- logic
.model to_logic adc_bridge in_low={vdd_digital/2} in_high={vdd_digital/2}
+ rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd_digital} out_undef={vdd_digital/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n

* Ports in declaration order, inputs then outputs, vectors MSB first. The
* output delay stands for a register's clock-to-output time (default 1 ns).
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
xsel        sel_a        sel        dvdd vss output_buffer
xword7      word7_a      word7      dvdd vss output_buffer
xword6      word6_a      word6      dvdd vss output_buffer
xword5      word5_a      word5      dvdd vss output_buffer
xword4      word4_a      word4      dvdd vss output_buffer
xword3      word3_a      word3      dvdd vss output_buffer
xword2      word2_a      word2      dvdd vss output_buffer
xword1      word1_a      word1      dvdd vss output_buffer
xword0      word0_a      word0      dvdd vss output_buffer
xword_valid word_valid_a word_valid dvdd vss output_buffer
xdec1       dec1_a       dec1       dvdd vss output_buffer
xdec0       dec0_a       dec0       dvdd vss output_buffer
xdec_first  dec_first_a  dec_first  dvdd vss output_buffer

* ---------------------------------------------------------------- loads
csel        sel        vss 50f
cword7      word7      vss 50f
cword6      word6      vss 50f
cword5      word5      vss 50f
cword4      word4      vss 50f
cword3      word3      vss 50f
cword2      word2      vss 50f
cword1      word1      vss 50f
cword0      word0      vss 50f
cword_valid word_valid vss 50f
cdec1       dec1       vss 50f
cdec0       dec0       vss 50f
cdec_first  dec_first  vss 50f

* ---------------------------------------------------------------- analysis
.tran 0.5n 13u

* rst_n rises before the clk edge at 1.1 us, the synchroniser releases after
* the next one, and the 32-cycle hold ends at the edge at 4.4 us.
.control
save clk rst_n dvdd sel sel_a word_valid dec_first
run

let vd      = vecmax(v(dvdd))
let half    = vd / 2
let low     = 0.1 * vd
let high    = 0.9 * vd
let release = 4.4e-6
meas tran sel_low    when v(sel)=$&half fall=1
meas tran first_word when v(word_valid)=$&half rise=1
meas tran first_dec  when v(dec_first)=$&half rise=1
meas tran sel_rise   trig v(sel) val=$&low rise=1 targ v(sel) val=$&high rise=1
meas tran sel_fall   trig v(sel) val=$&high fall=1 targ v(sel) val=$&low fall=1
meas tran sel_delay  trig v(sel_a) val=$&half rise=1 targ v(sel) val=$&half rise=1

let sel_fall_cycles   = (sel_low - release) / 100n
let first_word_cycles = (first_word - release) / 100n
let driven_start_us   = first_dec * 1e6
let sel_rise_ns       = sel_rise * 1e9
let sel_fall_ns       = sel_fall * 1e9
let sel_delay_ns      = sel_delay * 1e9
echo "sel_fall_cycles = $&sel_fall_cycles"
echo "first_word_cycles = $&first_word_cycles"
echo "driven_start_us = $&driven_start_us"
echo "sel_rise_ns = $&sel_rise_ns"
echo "sel_fall_ns = $&sel_fall_ns"
echo "sel_delay_ns = $&sel_delay_ns"
.endc

.end
