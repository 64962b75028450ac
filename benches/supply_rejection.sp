supply rejection, held residue with a 37 MHz square on avdd
* ----------------------------------------------------------------------------
* supply_rejection.sp
* Held residue under a 100 mVpp square on avdd
* ----------------------------------------------------------------------------

* Eight two-iteration conversions in driven mode, at levels 30 mV or more
* from the thresholds. The square (1 ns edges) is centred on the corner's
* avdd and moves a further eighth of its period against the clock at each
* level, so the eight first residues meet it at eight phases. The run is
* repeated without the square and the first held residues are compared.
* The square runs from the start, and the first level is sampled at edge
* 4. After one cycle the common-mode loops had not yet reached their state
* under the square, and the first residue at fast_hot moved by 0.28 mV.

.include include/macro_core.sp
.include include/trim_pins.sp
.include include/supply_rejection_stimuli.sp
.include include/macro_start.sp
.include include/step_marks.sp
.param first_fall = 0

.param square_amplitude = 0.1

* ---------------------------------------------------------------- supplies
vavdd avdd_dc 0 {vdd}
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
* (.ic) while ngspice finds it. Each run starts from it and not from zero,
* which saves the 20 cycles that the common-mode loops took to settle.
* trap damped by xmu 0.45, at the configured trtol of 20 (design notes,
* section 1.26)
.option method=trap xmu=0.45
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
wrdata supply_kicked.dat held clk

alterparam square_amplitude = 0
reset
tran 0.5n $&stop_time 0 2n
rusage all
let held = v(xdut.shp) - v(xdut.shn)
linearize held clk
wrdata supply_quiet.dat held clk
.endc

.end
