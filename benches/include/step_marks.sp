* ----------------------------------------------------------------------------
* step_marks.sp
* Timestep breakpoints across the edge clusters (simulator aid)
* ----------------------------------------------------------------------------

* Simulator aid, not part of the macro. Each pulse source sets a breakpoint
* at each of its four corners and drives only its own resistor, so the
* timestep stays below 0.25 ns wherever a slow ramp is sensed and the next
* step could otherwise span a latch's regeneration ('timestep too small',
* design notes, section 1.26). Marks 0.5 ns apart let the whole macro stop
* at the strobe. The deck sets first_fall, the start of its first falling
* clk edge; the rising edges follow 50 ns later.
*
*   after the falling edge   0.5 to 6.25 ns   phi1 end, phi2 ramp, strobe, latch, SR latch
*   after the rising edge    0.0 to 2.75 ns   phi2 end, latch reset, phi1 ramp, selects

* ---------------------------------------------------------------- falling edge
vmark_fall1 mark_fall1 0 pulse(0 1 {first_fall+0.5n} 0.25n 0.25n 0.25n 100n)
vmark_fall2 mark_fall2 0 pulse(0 1 {first_fall+1.5n} 0.25n 0.25n 0.25n 100n)
vmark_fall3 mark_fall3 0 pulse(0 1 {first_fall+2.5n} 0.25n 0.25n 0.25n 100n)
vmark_fall4 mark_fall4 0 pulse(0 1 {first_fall+3.5n} 0.25n 0.25n 0.25n 100n)
vmark_fall5 mark_fall5 0 pulse(0 1 {first_fall+4.5n} 0.25n 0.25n 0.25n 100n)
vmark_fall6 mark_fall6 0 pulse(0 1 {first_fall+5.5n} 0.25n 0.25n 0.25n 100n)
rmark_fall1 mark_fall1 0 1k
rmark_fall2 mark_fall2 0 1k
rmark_fall3 mark_fall3 0 1k
rmark_fall4 mark_fall4 0 1k
rmark_fall5 mark_fall5 0 1k
rmark_fall6 mark_fall6 0 1k

* ---------------------------------------------------------------- rising edge
vmark_rise1 mark_rise1 0 pulse(0 1 {first_fall+50n} 0.25n 0.25n 0.25n 100n)
vmark_rise2 mark_rise2 0 pulse(0 1 {first_fall+51n} 0.25n 0.25n 0.25n 100n)
vmark_rise3 mark_rise3 0 pulse(0 1 {first_fall+52n} 0.25n 0.25n 0.25n 100n)
rmark_rise1 mark_rise1 0 1k
rmark_rise2 mark_rise2 0 1k
rmark_rise3 mark_rise3 0 1k
