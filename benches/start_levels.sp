settled start levels, 40 cycles of the map-gain circuit from zero node voltages
* ----------------------------------------------------------------------------
* start_levels.sp
* Settled levels that the short benches start from
* ----------------------------------------------------------------------------

* The map-gain circuit from zero node voltages with the supplies on, sel
* high and both pins at vcm, for 40 cycles. python3 -m
* ataxic_dither.start_levels reads the saved nodes 2 ns before the end of
* the phi1 of rising edge 39 and writes the table of this corner.

.include include/macro_core.sp
.include include/trim_pins.sp

* ---------------------------------------------------------------- supplies
vavdd avdd_source 0 {vdd}
vdvdd dvdd_source 0 {vdd_digital}
ravdd avdd_source avdd 0.5
rdvdd dvdd_source dvdd 0.5

* ---------------------------------------------------------------- clock and sel
vclk clk_source 0 pulse({vdd_digital} 0 0 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 50
cclk clk 0 20f
vsel sel_source 0 {vdd_digital}
xsel sel_source sel dvdd 0 output_buffer

* ---------------------------------------------------------------- inputs
vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source inp 200
rinn inn_source inn 200

* ---------------------------------------------------------------- analysis
.control
save clk dvdd iref xdut.vbp xdut.vbp2 xdut.vbn1 xdut.vbn2 xdut.vbnc xdut.vbn_cmp xdut.vcmi
save xdut.xsh.xota.x1p xdut.xsh.xota.x1n xdut.xsh.xota.ctrl1 xdut.xsh.xota.ctrl2
save xdut.xsh.xota.xcore.tail xdut.xsh.xota.xcore.z
save xdut.xres.xota_x1p xdut.xres.xota_x1n xdut.xres.xota_ctrl1 xdut.xres.xota_ctrl2
save xdut.xres.xota_xcore_tail xdut.xres.xota_xcore_z
save xdut.xres.cfp xdut.xres.cfn xdut.xres.sump xdut.xres.sumn
tran 0.5n 4000n 0 2n uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata start_levels.dat clk dvdd iref xdut.vbp xdut.vbp2 xdut.vbn1 xdut.vbn2 xdut.vbnc xdut.vbn_cmp xdut.vcmi xdut.xsh.xota.x1p xdut.xsh.xota.x1n xdut.xsh.xota.ctrl1 xdut.xsh.xota.ctrl2 xdut.xsh.xota.xcore.tail xdut.xsh.xota.xcore.z xdut.xres.xota_x1p xdut.xres.xota_x1n xdut.xres.xota_ctrl1 xdut.xres.xota_ctrl2 xdut.xres.xota_xcore_tail xdut.xres.xota_xcore_z xdut.xres.cfp xdut.xres.cfn xdut.xres.sump xdut.xres.sumn
.endc

.end
