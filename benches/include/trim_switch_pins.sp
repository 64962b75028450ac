* ----------------------------------------------------------------------------
* trim_switch_pins.sp
* Trim pins of the trim bench, committed code then a second code
* ----------------------------------------------------------------------------

* The deck sets trim_switch (trim_stimuli.sp). The second code is the
* committed one plus one, or minus one at the top code, the same rule as
* ataxic_dither/trim.py.

.include ../trim_code.sp
.param trim_second = {trim_code < 15 ? trim_code + 1 : trim_code - 1}

.param first_bit0  = {floor(trim_code/1)   - 2*floor(trim_code/2)}
.param first_bit1  = {floor(trim_code/2)   - 2*floor(trim_code/4)}
.param first_bit2  = {floor(trim_code/4)   - 2*floor(trim_code/8)}
.param first_bit3  = {floor(trim_code/8)   - 2*floor(trim_code/16)}
.param second_bit0 = {floor(trim_second/1) - 2*floor(trim_second/2)}
.param second_bit1 = {floor(trim_second/2) - 2*floor(trim_second/4)}
.param second_bit2 = {floor(trim_second/4) - 2*floor(trim_second/8)}
.param second_bit3 = {floor(trim_second/8) - 2*floor(trim_second/16)}

vtrim0 trim0_source 0 pwl(0 {first_bit0*vdd_digital} {trim_switch} {first_bit0*vdd_digital}
+ {trim_switch+0.2n} {second_bit0*vdd_digital})
vtrim1 trim1_source 0 pwl(0 {first_bit1*vdd_digital} {trim_switch} {first_bit1*vdd_digital}
+ {trim_switch+0.2n} {second_bit1*vdd_digital})
vtrim2 trim2_source 0 pwl(0 {first_bit2*vdd_digital} {trim_switch} {first_bit2*vdd_digital}
+ {trim_switch+0.2n} {second_bit2*vdd_digital})
vtrim3 trim3_source 0 pwl(0 {first_bit3*vdd_digital} {trim_switch} {first_bit3*vdd_digital}
+ {trim_switch+0.2n} {second_bit3*vdd_digital})
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
