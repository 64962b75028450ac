recovery from a driven input near the repelling point
* ----------------------------------------------------------------------------
* recovery.sp
* Recovery after a driven conversion at 0.45 V
* ----------------------------------------------------------------------------

* The macro converts 0.45 V in driven mode, so the residue runs out towards
* the repelling point near +0.5 V. The pins then return to the 50 mV seed
* and mode to autonomous. The loop must be back inside +-0.30 V within 30
* iterations of the mode change; peak_after30_v is the largest residue in
* the 30 iterations after that.

.include include/macro_core.sp
.include include/trim_pins.sp
.include include/macro_logic.sp
.include include/step_marks.sp

.param release = 1u
.param first_fall = {release+100n}
.param switch = 6u

* ---------------------------------------------------------------- supplies
vavdd avdd_source 0 {vdd}
vdvdd dvdd_source 0 {vdd_digital}
ravdd avdd_source avdd 0.5
rdvdd dvdd_source dvdd 0.5

* ---------------------------------------------------------------- clock, reset and mode
vclk  clk_source  0 pulse(0 {vdd_digital} {release+50n} 0.2n 0.2n 49.8n 100n)
vrst  rst_source  0 pwl(0 {vdd_digital} 1n {vdd_digital} 1.5n 0 {release} 0 {release+0.5n} {vdd_digital})
vmode mode_source 0 pwl(0 {vdd_digital} {switch} {vdd_digital} {switch+0.5n} 0)
rclk  clk_source  clk   50
rrst  rst_source  rst_n 200
rmode mode_source mode  200
cclk  clk   0 20f
crst  rst_n 0 10f
cmode mode  0 10f

* ---------------------------------------------------------------- pins
* 0.45 V differential while driven, the 50 mV seed from the mode change on
vinp inp_source 0 pwl(0 0.825 {switch+20n} 0.825 {switch+20.5n} 0.625)
vinn inn_source 0 pwl(0 0.375 {switch+20n} 0.375 {switch+20.5n} 0.575)
rinp inp_source inp 200
rinn inn_source inn 200

* ---------------------------------------------------------------- analysis
* The run starts from zero node voltages with the supplies on (uic), like a
* power-up, because the latches have no single operating point. trap,
* damped by xmu 0.45, with xtrtol 50 from the configuration and a 5 ns
* largest step, runs through only with the step marks of step_marks.sp
* (design notes, section 1.26). KLU takes about 5 % less CPU time than the
* default solver. Only the decks that start under uic take it, because its
* operating point of the map-gain deck failed where the default solver's
* converged.
.option method=trap xmu=0.45 klu
.control
save clk mode v(xdut.shp) v(xdut.shn)
tran 0.5n 13u 0 5n uic
rusage all
let held = v(xdut.shp) - v(xdut.shn)
linearize held clk mode
set wr_singlescale
set wr_vecnames
wrdata recovery.dat held clk mode
.endc

.end
