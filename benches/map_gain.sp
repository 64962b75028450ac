map gain, one-step slope in the middle branch at the committed trim code
* ----------------------------------------------------------------------------
* map_gain.sp
* One-step map gain at the committed trim code
* ----------------------------------------------------------------------------

* Four two-iteration conversions in driven mode, from a start at the
* settled levels, then a zero level and the first level again. sel samples
* each level in the cycle of edges 0, 2, 4, 6, 8 and 10, and the S/H holds
* the input and then the first residue. The gain is the slope of held
* residue against held input over the first four, both read at the S/H
* output, so the S/H's own gain is included. The repeat's held residue
* against the first shows whether the start had settled.

.include include/macro_core.sp
.include include/trim_pins.sp
.include include/map_gain_stimuli.sp
.include include/macro_start.sp

* ---------------------------------------------------------------- supplies
vavdd avdd_source 0 {vdd}
vdvdd dvdd_source 0 {vdd_digital}
ravdd avdd_source avdd 0.5
rdvdd dvdd_source dvdd 0.5

* ---------------------------------------------------------------- clock and sel
* High at time zero, so that the operating point is found in phi1, and
* falling at once. The rising edges stay at 50 ns + n x 100 ns.
vclk clk_source 0 pulse({vdd_digital} 0 0 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 50
cclk clk 0 20f
xsel sel_source sel dvdd 0 output_buffer

* ---------------------------------------------------------------- inputs
rinp inp_source inp 200
rinn inn_source inn 200

* ---------------------------------------------------------------- analysis
* The operating point is found in phi1, where the comparators' latches
* are reset. The bias, the references, the OTAs' inner nodes, the residue
* stage's floating summing nodes and outputs, and the SR latches (on a
* middle decision) are held at the settled levels of the nearest corner
* (.ic) while ngspice finds it. The run starts from it and not from zero,
* which saves the 20 cycles that the common-mode loops took to settle.
.csparam start_supply = {vdd}
.control
* levels of the nearest corner
if $temp < -10
  alterparam start_corner = 1
  reset
end
if $temp > 75
  if start_supply < 1.2
    alterparam start_corner = 2
  else
    alterparam start_corner = 3
  end
  reset
end
* or the table of a crossed condition, named with --at start_table=N
if start_table_index >= 0
  alterparam start_corner = $&start_table_index
  reset
end

save clk v(xdut.shp) v(xdut.shn)
tran 0.5n $&stop_time 0 2n
rusage all
let held = v(xdut.shp) - v(xdut.shn)
linearize held clk
set wr_singlescale
set wr_vecnames
wrdata map_gain.dat held clk
.endc

.end
