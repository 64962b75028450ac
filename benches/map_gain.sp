map gain, one-step slope in the middle branch at the committed trim code
* ----------------------------------------------------------------------------
* map_gain.sp
* One-step map gain at the committed trim code
* ----------------------------------------------------------------------------

* Four two-iteration conversions in driven mode, after 20 cycles of
* settling. sel samples each level in the cycle of edges 20, 22, 24 and 26,
* and the S/H holds the input and then the first residue. The gain is the
* slope of held residue against held input, both read at the S/H output,
* so the S/H's own gain is included.

.include include/macro_core.sp
.include include/map_gain_stimuli.sp

* ---------------------------------------------------------------- supplies
vavdd avdd_source 0 {vdd}
vdvdd dvdd_source 0 {vdd_digital}
ravdd avdd_source avdd 0.5
rdvdd dvdd_source dvdd 0.5

* ---------------------------------------------------------------- clock and sel
vclk clk_source 0 pulse(0 {vdd_digital} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 50
cclk clk 0 20f
xsel sel_source sel dvdd 0 output_buffer

* ---------------------------------------------------------------- inputs
rinp inp_source inp 200
rinn inn_source inn 200

* ---------------------------------------------------------------- analysis
* The run starts from zero node voltages with the supplies on (uic), like a
* power-up, because the latches have no single operating point.
.control
save clk v(xdut.shp) v(xdut.shn)
tran 0.5n $&stop_time 0 2n uic
rusage all
let held = v(xdut.shp) - v(xdut.shn)
linearize held clk
set wr_singlescale
set wr_vecnames
wrdata map_gain.dat held clk
.endc

.end
