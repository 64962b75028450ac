whole macro from reset, 200 iterations in autonomous mode
* ----------------------------------------------------------------------------
* macro.sp
* Whole macro with its logic, from reset
* ----------------------------------------------------------------------------

* rst_n is held low with clk stopped, then released as clk starts. The logic
* holds its reset and the seed for 2 + 32 edges, and the 200 iterations that
* are judged start at rising edge 35. ataxic_dither.benches reads the record.

.include include/macro_core.sp
.include include/trim_pins.sp
.include include/macro_logic.sp
.include include/step_marks.sp

.param release = 1u
.param first_fall = {release+100n}

* ---------------------------------------------------------------- supplies
vavdd avdd_source 0 {vdd}
vdvdd dvdd_source 0 {vdd_digital}
ravdd avdd_source avdd 0.5
rdvdd dvdd_source dvdd 0.5

* ---------------------------------------------------------------- clock and reset
* clk stays low until rst_n is released, then runs at 10 MHz, 0.2 ns edges.
* rst_n falls at 1 ns so that the logic's asynchronous reset sees an edge
* while clk is stopped.
vclk  clk_source  0 pulse(0 {vdd_digital} {release+50n} 0.2n 0.2n 49.8n 100n)
vrst  rst_source  0 pwl(0 {vdd_digital} 1n {vdd_digital} 1.5n 0 {release} 0 {release+0.5n} {vdd_digital})
vmode mode_source 0 0
rclk  clk_source  clk   50
rrst  rst_source  rst_n 200
rmode mode_source mode  200
cclk  clk   0 20f
crst  rst_n 0 10f
cmode mode  0 10f

* ---------------------------------------------------------------- seed
* 50 mV differential around vcm, from a 200 Ohm source
vinp inp_source 0 0.625
vinn inn_source 0 0.575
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
save clk sel v(xdut.shp) v(xdut.shn) dec_up dec_dn word_valid
+ word7 word6 word5 word4 word3 word2 word1 word0
+ avdd dvdd vrefp vrefn vcm iref vavdd#branch vdvdd#branch
+ vvrefp#branch vvrefn#branch vvcm#branch
tran 0.5n 24.45u 0 5n uic
rusage all

* power over the 200 judged iterations, edges 35 to 234
let supply_power = -(v(avdd)*i(vavdd) + v(dvdd)*i(vdvdd)
+ + v(vrefp)*i(vvrefp) + v(vrefn)*i(vvrefn) + v(vcm)*i(vvcm)) + v(iref)*10u
meas tran power_w avg supply_power from=4.45u to=24.45u
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"

let held = v(xdut.shp) - v(xdut.shn)
linearize held clk sel dec_up dec_dn word_valid word7 word6 word5 word4 word3 word2 word1 word0
set wr_singlescale
set wr_vecnames
wrdata macro.dat held clk sel dec_up dec_dn word_valid
+ word7 word6 word5 word4 word3 word2 word1 word0
.endc

.end
