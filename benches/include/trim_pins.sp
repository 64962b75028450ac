* ----------------------------------------------------------------------------
* trim_pins.sp
* Static trim pins at the committed code
* ----------------------------------------------------------------------------

.include ../trim_code.sp

.param trim_bit0 = {floor(trim_code/1) - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
vtrim0 trim0_source 0 {trim_bit0*vdd_digital}
vtrim1 trim1_source 0 {trim_bit1*vdd_digital}
vtrim2 trim2_source 0 {trim_bit2*vdd_digital}
vtrim3 trim3_source 0 {trim_bit3*vdd_digital}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

