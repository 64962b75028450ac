trim estimate from sixteen 12-iteration driven conversions
* ----------------------------------------------------------------------------
* trim.sp
* Driven conversions for the gain trim estimate
* ----------------------------------------------------------------------------

* The macro runs in driven mode with its logic from reset, at the committed
* trim code. Each conversion samples one of 16 levels inside +-0.25 V and
* streams 12 decisions with dec_first on the first. The trim procedure
* estimates G from the levels and decisions alone, and the one-step gain of
* the same run (held input against first held residue, middle-branch
* levels) is the reference it is judged against. The trim pins then move
* to the second code for two more conversions at -+0.0775 V, whose first
* residues give the gain step per code against the same two levels at the
* committed code. The run ends once the last first residue is held.

.include include/macro_core.sp
.include include/trim_switch_pins.sp
.include include/macro_logic.sp
.include include/step_marks.sp
.include include/trim_stimuli.sp
.param first_fall = {release+100n}

* ---------------------------------------------------------------- supplies
vavdd avdd_source 0 {vdd}
vdvdd dvdd_source 0 {vdd_digital}
ravdd avdd_source avdd 0.5
rdvdd dvdd_source dvdd 0.5

* ---------------------------------------------------------------- clock, reset and mode
vclk  clk_source  0 pulse(0 {vdd_digital} {release+50n} 0.2n 0.2n 49.8n 100n)
vrst  rst_source  0 pwl(0 {vdd_digital} 1n {vdd_digital} 1.5n 0 {release} 0 {release+0.5n} {vdd_digital})
vmode mode_source 0 {vdd_digital}
rclk  clk_source  clk   50
rrst  rst_source  rst_n 200
rmode mode_source mode  200
cclk  clk   0 20f
crst  rst_n 0 10f
cmode mode  0 10f

* ---------------------------------------------------------------- pins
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
save clk inp inn v(xdut.shp) v(xdut.shn) dec1 dec0 dec_first
tran 0.5n $&stop_time 0 5n uic
rusage all
let held = v(xdut.shp) - v(xdut.shn)
let level = v(inp) - v(inn)
linearize held level clk dec1 dec0 dec_first
set wr_singlescale
set wr_vecnames
wrdata trim.dat held level clk dec1 dec0 dec_first
.endc

.end
